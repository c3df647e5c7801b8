* testmode: each half-unit parked in turn, its current into the oscillator against its normal-mode current
.model frontend d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ronsel_drive.vvp" "+bench:testmode" "+hold:0"] delay=300p
.include ../spice/ronsel_core.spice
.include include/harness.spice
* the shift is read to 0.01%, so currents must balance well below that
.options klu reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* test switches, then the outp and outn switches, of every half-unit
save outp outn xcore.osc xcore.t[0] xcore.t[29] xcore.xcell0.gp xcore.xcell0.gn
save @m.xcore.xcell0.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell1.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell2.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell3.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell4.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell5.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell6.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell7.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell8.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell9.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell10.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell11.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell12.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell13.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell14.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell15.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell16.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell17.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell18.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell19.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell20.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell21.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell22.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell23.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell24.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell25.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell26.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell27.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell28.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell29.xmt.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xcell0.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell1.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell2.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell3.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell4.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell5.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell6.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell7.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell8.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell9.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell10.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell11.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell12.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell13.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell14.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell15.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell16.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell17.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell18.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell19.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell20.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell21.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell22.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell23.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell24.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell25.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell26.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell27.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell28.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell29.xmsp.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xcore.xcell0.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell1.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell2.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell3.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell4.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell5.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell6.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell7.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell8.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell9.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell10.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell11.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell12.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell13.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell14.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell15.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell16.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell17.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell18.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell19.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell20.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell21.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell22.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell23.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell24.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell25.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell26.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell27.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell28.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell29.xmsn.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1n 800n
wrdata wave.txt v(outp) v(outn) v(xcore.osc) v("xcore.t[0]") v("xcore.t[29]") v(xcore.xcell0.gp) v(xcore.xcell0.gn)
+ @m.xcore.xcell0.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell1.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell2.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell3.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell4.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell5.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell6.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell7.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell8.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell9.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell10.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell11.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell12.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell13.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell14.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell15.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell16.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell17.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell18.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell19.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell20.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell21.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell22.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell23.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell24.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell25.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell26.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell27.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell28.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell29.xmt.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xcell0.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell1.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell2.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell3.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell4.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell5.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell6.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell7.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell8.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell9.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell10.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell11.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell12.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell13.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell14.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell15.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell16.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell17.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell18.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell19.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell20.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell21.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell22.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell23.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell24.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell25.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell26.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell27.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell28.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell29.xmsp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xcell0.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell1.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell2.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell3.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell4.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell5.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell6.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell7.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell8.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell9.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell10.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell11.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell12.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell13.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell14.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell15.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell16.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell17.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell18.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell19.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell20.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell21.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell22.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell23.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell24.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell25.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell26.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell27.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell28.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell29.xmsn.msky130_fd_pr__pfet_01v8_lvt[id]
.endc
.end
