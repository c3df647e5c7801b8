* settle: full-scale steps both ways, timed from clk at the core, 1 pF a side
.model frontend d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ronsel_drive.vvp" "+bench:settle"] delay=300p
.include ../spice/ronsel_core.spice
.include include/harness.spice
* trtol stays at 1 in spite of the XSPICE devices, and reltol is 1e-4, because xtrtol=7 moves the step areas
* by 10 to 100 ps and the default reltol by up to 20 ps at ss_cold.
.options klu reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn clk xcore.ck_a xcore.ck_b xcore.xcell29.gp xcore.xcell29.gn
tran 100p 190n
wrdata wave.txt v(outp) v(outn) v(clk) v(xcore.ck_a) v(xcore.ck_b) v(xcore.xcell29.gp) v(xcore.xcell29.gn)
.endc
.end
