* wakeup: the whole core from sleep to the settled full-scale output, clk running
.include ../spice/ronsel_core.spice
.include include/sleep_harness.spice
* 0.3 ns after the second rising edge of the clock source
.param wake=15.3n
.options klu noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn sleep clk xcore.vbp xcore.vbc
tran 1n 900n
wrdata wave.txt v(outp) v(outn) v(sleep) v(clk) v(xcore.vbp) v(xcore.vbc)
.endc
.end
