* The 32-code sequence's run, shared by the convert decks
.options klu
* XSPICE devices would cut trtol to 1 and triple the time points, for the same settled levels.
* Decks with the oscillator running keep trtol at 1, because a looser step locks the ring to clk.
.options xtrtol=7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 1n 430n
wrdata wave.txt v(outp) v(outn)
.endc
