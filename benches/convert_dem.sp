* convert_dem: whole circuit, the same 32-code sequence with dem_en high from reset
.model frontend d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ronsel_drive.vvp" "+bench:convert" "+dem"] delay=300p
.include ../spice/ronsel_core.spice
.include include/harness.spice
.include include/convert_run.spice
.end
