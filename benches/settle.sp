* settle: full-scale steps both ways, timed from clk at the core, 1 pF a side
.model frontend d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ronsel_drive.vvp" "+bench:settle"] delay=300p
.include ../spice/ronsel_core.spice
.include include/harness.spice
.options klu
* trtol stays at 1 in spite of the XSPICE devices, because xtrtol=7 moves the step areas by 10 to 100 ps.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn clk xcore.ck_a xcore.ck_b xcore.xcell29.gp xcore.xcell29.gn
tran 100p 190n
wrdata wave.txt v(outp) v(outn) v(clk) v(xcore.ck_a) v(xcore.ck_b) v(xcore.xcell29.gp) v(xcore.xcell29.gn)
.endc
.end
