* convert: whole circuit, 32-code sequence at 100 MS/s
.model frontend d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ronsel_drive.vvp" "+bench:convert"] delay=300p
.include ../spice/ronsel_core.spice
.include include/harness.spice
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 1n 430n
wrdata wave.txt v(outp) v(outn)
.endc
.end
