current_design ronsel_fe

proc registers {pattern} {
    set cells [get_cells $pattern]
    if {[llength $cells] == 0} {
        error "ronsel_fe.sdc: no register matches $pattern"
    }
    return $cells
}

# CLOCKS
create_clock -name clk -period 10.0 [get_ports clk]

# The ring runs at up to 84 MHz at the crossed corners, so the counter is timed at the 200 MHz ceiling of the oscillator.
create_clock -name osc_clk -period 5.0 [get_ports osc_clk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set data_inputs [get_ports {code[*] dem_en}]
set_input_delay -clock clk -max 2.0 $data_inputs
set_input_delay -clock clk -min 0.5 $data_inputs
set_input_delay -clock clk 0.0 [get_ports {map[*] rst_n test_sel[*] gate_log2[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [delete_from_list [all_inputs] [get_ports osc_clk]]

# hu_d and lsb_d leave on the fall of clk, and the latches take them on the next rise of ck, which lags clk
# through the clock gate and kit buffers. The 1 ns outside is left for the core's input buffers and latch setup.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# EXCEPTIONS
# The map is written once while the converter is idle and then held, so no path from it is timed.
set_false_path -from [get_ports {map[*]}]

# rst_n only asserts asynchronously, and its release is retimed by the two-flop reset synchroniser.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# sleep, test_en and test_start come without timing of their own and enter through the two-flop
# synchronisers sleep_pipe, test_en_pipe and start_pipe. test_en also drops tsel directly, a path
# with no clock relation either.
set tester_inputs [get_ports {sleep test_en test_start}]
set_input_delay -clock clk 0.0 $tester_inputs
set_max_delay 10.0 -ignore_clock_latency -from $tester_inputs
set_false_path -hold -from $tester_inputs

# test_sel and gate_log2 settle before test_start rises, at least two clk cycles before the
# synchronised edge that captures them, and hold until count_valid falls.
set_false_path -from [get_ports {test_sel[*] gate_log2[*]}]

# The three clock gates (clock_gate, dem_clock_gate, test_clock_gate) are kit integrated cells,
# whose enables are timed by the cell's own clock-gating checks against clk, so they need no exception.

# gate enters the osc_clk domain through the two-flop synchroniser gate_sync.
set_max_delay 5.0 -ignore_clock_latency -from [registers {gate$*}] -to [registers {gate_sync[0]$*}]
set_false_path -hold -from [registers {gate$*}] -to [registers {gate_sync[0]$*}]

# done returns to the clk domain through the two-flop synchroniser done_sync.
set_max_delay 5.0 -ignore_clock_latency -from [registers {done$*}] -to [registers {done_sync[0]$*}]
set_false_path -hold -from [registers {done$*}] -to [registers {done_sync[0]$*}]

# Every oscillator-domain register holds its cleared value on its D input while the clear is released, because the gate is still low.
set oscillator_registers [registers {gate_sync* gate_seen$* counter* done$*}]
set_max_delay 5.0 -ignore_clock_latency -from [registers {clear_counter$*}] -to $oscillator_registers
set_false_path -hold -from [registers {clear_counter$*}] -to $oscillator_registers

# counter stops one osc_clk cycle before done rises, and count loads it only after done has crossed two clk registers.
set_max_delay 10.0 -ignore_clock_latency -from [registers {counter*}] -to [registers {count[*}]
set_false_path -hold -from [registers {counter*}] -to [registers {count[*}]
