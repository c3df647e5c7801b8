* power: whole circuit in normal mode, full-scale sine at 100 MS/s
.model frontend d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ronsel_drive.vvp" "+bench:power"] delay=300p
.include ../spice/ronsel_core.spice
.include include/harness.spice
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vvdd#branch
tran 1n 780n
wrdata wave.txt v(outp) v(outn) i(vvdd)
.endc
.end
