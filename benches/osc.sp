* osc: whole core in test mode with clk running, reference current stepped by 1%
.model frontend d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ronsel_drive.vvp" "+bench:osc" "+first:0" "+hold:55"] delay=300p
.include ../spice/ronsel_core.spice
.include include/harness.spice
.options klu
* one more percent of reference current from 400 ns on
istep iref 0 pwl(0 0 400n 0 401n 0.3137u)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save osc_clk i(v.xcore.vbus)
tran 1n 720n
wrdata wave.txt v(osc_clk) i(v.xcore.vbus)
.endc
.end
