* ramp: whole circuit, all 256 codes at 100 MS/s
.model frontend d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ronsel_drive.vvp" "+bench:ramp"] delay=300p
.include ../spice/ronsel_core.spice
.include include/harness.spice
.options klu
* XSPICE devices would cut trtol to 1 and triple the time points, for the same settled levels.
* Decks with the oscillator running keep trtol at 1, because a looser step locks the ring to clk.
.options xtrtol=7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 1n 2.73u
wrdata wave.txt v(outp) v(outn)
.endc
.end
