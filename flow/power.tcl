read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# SINE ACTIVITY
read_vcd -scope ronsel_fe_power/drive/fe $::env(POWER_VCD)

# osc_clk is held low in the dump, but a clock with no transitions in the VCD keeps the activity
# of its 200 MHz definition. The clock is therefore removed here, after timing has used it, so that
# the counter's domain takes the dump's idle oscillator.
delete_clock [get_clocks osc_clk]
set_power_activity -input_ports osc_clk -activity 0 -duty 0
report_activity_annotation

report_power
