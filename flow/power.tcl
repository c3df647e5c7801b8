read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# SINE ACTIVITY
read_vcd -scope ronsel_fe_power/drive/fe $::env(POWER_VCD)
report_activity_annotation

report_power
