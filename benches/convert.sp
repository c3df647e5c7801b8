* convert: whole circuit, 32-code sequence at 100 MS/s
.model frontend d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ronsel_drive.vvp" "+bench:convert"] delay=300p
.include ../spice/ronsel_core.spice
.include include/harness.spice
.include include/convert_run.spice
.end
