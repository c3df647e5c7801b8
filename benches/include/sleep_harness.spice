* Sleep harness: the whole core driven by kit buffers, its reference sunk by a bench mirror
* Every deck sets the parameter wake, the time at which sleep and tsel fall.

* The core comes first, so that the array takes the same mismatch draws as in every other deck.
xcore vdd 0 iref clk
+ hu_d[29] hu_d[28] hu_d[27] hu_d[26] hu_d[25] hu_d[24] hu_d[23] hu_d[22] hu_d[21] hu_d[20] hu_d[19] hu_d[18] hu_d[17] hu_d[16] hu_d[15] hu_d[14] hu_d[13] hu_d[12] hu_d[11] hu_d[10] hu_d[9] hu_d[8] hu_d[7] hu_d[6] hu_d[5] hu_d[4] hu_d[3] hu_d[2] hu_d[1] hu_d[0]
+ lsb_d[3] lsb_d[2] lsb_d[1] lsb_d[0]
+ tsel[29] tsel[28] tsel[27] tsel[26] tsel[25] tsel[24] tsel[23] tsel[22] tsel[21] tsel[20] tsel[19] tsel[18] tsel[17] tsel[16] tsel[15] tsel[14] tsel[13] tsel[12] tsel[11] tsel[10] tsel[9] tsel[8] tsel[7] tsel[6] tsel[5] tsel[4] tsel[3] tsel[2] tsel[1] tsel[0]
+ osc_en sleep osc_clk outp outn
+ ronsel_core

* SUPPLIES
* vdd feeds the core alone, and the buffers, the clock and the reference run from dvdd.
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* REFERENCE
* An ideal source into an opened pin has no solution, so the bench sinks iref through an nMOS mirror.
* In sleep its output falls into triode and draws only what leaks through the core's open switch.
* The mirror is long and wide for a low saturation voltage, because the pin sits near 0.24 V at
* ss_cold, where the copy still reads a little low against the diode's higher drain.
ireference dvdd sink_gate 31.37u
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=100 L=4
xsink sink sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=100 L=4
vsense_iref iref sink 0

* LOADS
* 1 pF a side
xcloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
xcloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1

* INPUTS
* 100 MHz clock, first rising edge at 5 ns. Code 255 throughout, osc_en low. Sleep and tsel fall together
* at wake, as the front end's core_sleep and tsel change just after a rising edge of clk.
vclock clock_source 0 pulse(0 {dvdd} 5n 100p 100p 4.9n 10n)
vsleep asleep 0 pwl(0 {dvdd} {wake} {dvdd} {wake + 100p} 0)
vcode code 0 {dvdd}
vtest test 0 0
xclock clock_source 0 0 dvdd dvdd clk sky130_fd_sc_hd__clkbuf_4
xbsleep asleep 0 0 dvdd dvdd sleep sky130_fd_sc_hd__buf_2
xbhu0 code 0 0 dvdd dvdd hu_d[0] sky130_fd_sc_hd__buf_2
xbhu1 code 0 0 dvdd dvdd hu_d[1] sky130_fd_sc_hd__buf_2
xbhu2 code 0 0 dvdd dvdd hu_d[2] sky130_fd_sc_hd__buf_2
xbhu3 code 0 0 dvdd dvdd hu_d[3] sky130_fd_sc_hd__buf_2
xbhu4 code 0 0 dvdd dvdd hu_d[4] sky130_fd_sc_hd__buf_2
xbhu5 code 0 0 dvdd dvdd hu_d[5] sky130_fd_sc_hd__buf_2
xbhu6 code 0 0 dvdd dvdd hu_d[6] sky130_fd_sc_hd__buf_2
xbhu7 code 0 0 dvdd dvdd hu_d[7] sky130_fd_sc_hd__buf_2
xbhu8 code 0 0 dvdd dvdd hu_d[8] sky130_fd_sc_hd__buf_2
xbhu9 code 0 0 dvdd dvdd hu_d[9] sky130_fd_sc_hd__buf_2
xbhu10 code 0 0 dvdd dvdd hu_d[10] sky130_fd_sc_hd__buf_2
xbhu11 code 0 0 dvdd dvdd hu_d[11] sky130_fd_sc_hd__buf_2
xbhu12 code 0 0 dvdd dvdd hu_d[12] sky130_fd_sc_hd__buf_2
xbhu13 code 0 0 dvdd dvdd hu_d[13] sky130_fd_sc_hd__buf_2
xbhu14 code 0 0 dvdd dvdd hu_d[14] sky130_fd_sc_hd__buf_2
xbhu15 code 0 0 dvdd dvdd hu_d[15] sky130_fd_sc_hd__buf_2
xbhu16 code 0 0 dvdd dvdd hu_d[16] sky130_fd_sc_hd__buf_2
xbhu17 code 0 0 dvdd dvdd hu_d[17] sky130_fd_sc_hd__buf_2
xbhu18 code 0 0 dvdd dvdd hu_d[18] sky130_fd_sc_hd__buf_2
xbhu19 code 0 0 dvdd dvdd hu_d[19] sky130_fd_sc_hd__buf_2
xbhu20 code 0 0 dvdd dvdd hu_d[20] sky130_fd_sc_hd__buf_2
xbhu21 code 0 0 dvdd dvdd hu_d[21] sky130_fd_sc_hd__buf_2
xbhu22 code 0 0 dvdd dvdd hu_d[22] sky130_fd_sc_hd__buf_2
xbhu23 code 0 0 dvdd dvdd hu_d[23] sky130_fd_sc_hd__buf_2
xbhu24 code 0 0 dvdd dvdd hu_d[24] sky130_fd_sc_hd__buf_2
xbhu25 code 0 0 dvdd dvdd hu_d[25] sky130_fd_sc_hd__buf_2
xbhu26 code 0 0 dvdd dvdd hu_d[26] sky130_fd_sc_hd__buf_2
xbhu27 code 0 0 dvdd dvdd hu_d[27] sky130_fd_sc_hd__buf_2
xbhu28 code 0 0 dvdd dvdd hu_d[28] sky130_fd_sc_hd__buf_2
xbhu29 code 0 0 dvdd dvdd hu_d[29] sky130_fd_sc_hd__buf_2
xblsb0 code 0 0 dvdd dvdd lsb_d[0] sky130_fd_sc_hd__buf_2
xblsb1 code 0 0 dvdd dvdd lsb_d[1] sky130_fd_sc_hd__buf_2
xblsb2 code 0 0 dvdd dvdd lsb_d[2] sky130_fd_sc_hd__buf_2
xblsb3 code 0 0 dvdd dvdd lsb_d[3] sky130_fd_sc_hd__buf_2
xbtsel0 asleep 0 0 dvdd dvdd tsel[0] sky130_fd_sc_hd__buf_2
xbtsel1 asleep 0 0 dvdd dvdd tsel[1] sky130_fd_sc_hd__buf_2
xbtsel2 asleep 0 0 dvdd dvdd tsel[2] sky130_fd_sc_hd__buf_2
xbtsel3 asleep 0 0 dvdd dvdd tsel[3] sky130_fd_sc_hd__buf_2
xbtsel4 asleep 0 0 dvdd dvdd tsel[4] sky130_fd_sc_hd__buf_2
xbtsel5 asleep 0 0 dvdd dvdd tsel[5] sky130_fd_sc_hd__buf_2
xbtsel6 asleep 0 0 dvdd dvdd tsel[6] sky130_fd_sc_hd__buf_2
xbtsel7 asleep 0 0 dvdd dvdd tsel[7] sky130_fd_sc_hd__buf_2
xbtsel8 asleep 0 0 dvdd dvdd tsel[8] sky130_fd_sc_hd__buf_2
xbtsel9 asleep 0 0 dvdd dvdd tsel[9] sky130_fd_sc_hd__buf_2
xbtsel10 asleep 0 0 dvdd dvdd tsel[10] sky130_fd_sc_hd__buf_2
xbtsel11 asleep 0 0 dvdd dvdd tsel[11] sky130_fd_sc_hd__buf_2
xbtsel12 asleep 0 0 dvdd dvdd tsel[12] sky130_fd_sc_hd__buf_2
xbtsel13 asleep 0 0 dvdd dvdd tsel[13] sky130_fd_sc_hd__buf_2
xbtsel14 asleep 0 0 dvdd dvdd tsel[14] sky130_fd_sc_hd__buf_2
xbtsel15 asleep 0 0 dvdd dvdd tsel[15] sky130_fd_sc_hd__buf_2
xbtsel16 asleep 0 0 dvdd dvdd tsel[16] sky130_fd_sc_hd__buf_2
xbtsel17 asleep 0 0 dvdd dvdd tsel[17] sky130_fd_sc_hd__buf_2
xbtsel18 asleep 0 0 dvdd dvdd tsel[18] sky130_fd_sc_hd__buf_2
xbtsel19 asleep 0 0 dvdd dvdd tsel[19] sky130_fd_sc_hd__buf_2
xbtsel20 asleep 0 0 dvdd dvdd tsel[20] sky130_fd_sc_hd__buf_2
xbtsel21 asleep 0 0 dvdd dvdd tsel[21] sky130_fd_sc_hd__buf_2
xbtsel22 asleep 0 0 dvdd dvdd tsel[22] sky130_fd_sc_hd__buf_2
xbtsel23 asleep 0 0 dvdd dvdd tsel[23] sky130_fd_sc_hd__buf_2
xbtsel24 asleep 0 0 dvdd dvdd tsel[24] sky130_fd_sc_hd__buf_2
xbtsel25 asleep 0 0 dvdd dvdd tsel[25] sky130_fd_sc_hd__buf_2
xbtsel26 asleep 0 0 dvdd dvdd tsel[26] sky130_fd_sc_hd__buf_2
xbtsel27 asleep 0 0 dvdd dvdd tsel[27] sky130_fd_sc_hd__buf_2
xbtsel28 asleep 0 0 dvdd dvdd tsel[28] sky130_fd_sc_hd__buf_2
xbtsel29 asleep 0 0 dvdd dvdd tsel[29] sky130_fd_sc_hd__buf_2
xbosc_en test 0 0 dvdd dvdd osc_en sky130_fd_sc_hd__buf_2
* the front end's input pin on the oscillator output
xosc_load osc_clk 0 0 dvdd dvdd osc_sensed sky130_fd_sc_hd__buf_2

* LATCH STATES
* The latch clock is stopped in sleep, so the operating point must start every flip-flop in a held
* state (q high, as after code 255) and not at the balance point that gmin stepping can find.
.nodeset v(xcore.xcell0.m)={vdd} v(xcore.xcell0.mb)=0 v(xcore.xcell0.q)={vdd} v(xcore.xcell0.qb)=0
.ic v(xcore.xcell0.sb)=0 v(xcore.xcell0.s)={vdd}
.nodeset v(xcore.xcell1.m)={vdd} v(xcore.xcell1.mb)=0 v(xcore.xcell1.q)={vdd} v(xcore.xcell1.qb)=0
.ic v(xcore.xcell1.sb)=0 v(xcore.xcell1.s)={vdd}
.nodeset v(xcore.xcell2.m)={vdd} v(xcore.xcell2.mb)=0 v(xcore.xcell2.q)={vdd} v(xcore.xcell2.qb)=0
.ic v(xcore.xcell2.sb)=0 v(xcore.xcell2.s)={vdd}
.nodeset v(xcore.xcell3.m)={vdd} v(xcore.xcell3.mb)=0 v(xcore.xcell3.q)={vdd} v(xcore.xcell3.qb)=0
.ic v(xcore.xcell3.sb)=0 v(xcore.xcell3.s)={vdd}
.nodeset v(xcore.xcell4.m)={vdd} v(xcore.xcell4.mb)=0 v(xcore.xcell4.q)={vdd} v(xcore.xcell4.qb)=0
.ic v(xcore.xcell4.sb)=0 v(xcore.xcell4.s)={vdd}
.nodeset v(xcore.xcell5.m)={vdd} v(xcore.xcell5.mb)=0 v(xcore.xcell5.q)={vdd} v(xcore.xcell5.qb)=0
.ic v(xcore.xcell5.sb)=0 v(xcore.xcell5.s)={vdd}
.nodeset v(xcore.xcell6.m)={vdd} v(xcore.xcell6.mb)=0 v(xcore.xcell6.q)={vdd} v(xcore.xcell6.qb)=0
.ic v(xcore.xcell6.sb)=0 v(xcore.xcell6.s)={vdd}
.nodeset v(xcore.xcell7.m)={vdd} v(xcore.xcell7.mb)=0 v(xcore.xcell7.q)={vdd} v(xcore.xcell7.qb)=0
.ic v(xcore.xcell7.sb)=0 v(xcore.xcell7.s)={vdd}
.nodeset v(xcore.xcell8.m)={vdd} v(xcore.xcell8.mb)=0 v(xcore.xcell8.q)={vdd} v(xcore.xcell8.qb)=0
.ic v(xcore.xcell8.sb)=0 v(xcore.xcell8.s)={vdd}
.nodeset v(xcore.xcell9.m)={vdd} v(xcore.xcell9.mb)=0 v(xcore.xcell9.q)={vdd} v(xcore.xcell9.qb)=0
.ic v(xcore.xcell9.sb)=0 v(xcore.xcell9.s)={vdd}
.nodeset v(xcore.xcell10.m)={vdd} v(xcore.xcell10.mb)=0 v(xcore.xcell10.q)={vdd} v(xcore.xcell10.qb)=0
.ic v(xcore.xcell10.sb)=0 v(xcore.xcell10.s)={vdd}
.nodeset v(xcore.xcell11.m)={vdd} v(xcore.xcell11.mb)=0 v(xcore.xcell11.q)={vdd} v(xcore.xcell11.qb)=0
.ic v(xcore.xcell11.sb)=0 v(xcore.xcell11.s)={vdd}
.nodeset v(xcore.xcell12.m)={vdd} v(xcore.xcell12.mb)=0 v(xcore.xcell12.q)={vdd} v(xcore.xcell12.qb)=0
.ic v(xcore.xcell12.sb)=0 v(xcore.xcell12.s)={vdd}
.nodeset v(xcore.xcell13.m)={vdd} v(xcore.xcell13.mb)=0 v(xcore.xcell13.q)={vdd} v(xcore.xcell13.qb)=0
.ic v(xcore.xcell13.sb)=0 v(xcore.xcell13.s)={vdd}
.nodeset v(xcore.xcell14.m)={vdd} v(xcore.xcell14.mb)=0 v(xcore.xcell14.q)={vdd} v(xcore.xcell14.qb)=0
.ic v(xcore.xcell14.sb)=0 v(xcore.xcell14.s)={vdd}
.nodeset v(xcore.xcell15.m)={vdd} v(xcore.xcell15.mb)=0 v(xcore.xcell15.q)={vdd} v(xcore.xcell15.qb)=0
.ic v(xcore.xcell15.sb)=0 v(xcore.xcell15.s)={vdd}
.nodeset v(xcore.xcell16.m)={vdd} v(xcore.xcell16.mb)=0 v(xcore.xcell16.q)={vdd} v(xcore.xcell16.qb)=0
.ic v(xcore.xcell16.sb)=0 v(xcore.xcell16.s)={vdd}
.nodeset v(xcore.xcell17.m)={vdd} v(xcore.xcell17.mb)=0 v(xcore.xcell17.q)={vdd} v(xcore.xcell17.qb)=0
.ic v(xcore.xcell17.sb)=0 v(xcore.xcell17.s)={vdd}
.nodeset v(xcore.xcell18.m)={vdd} v(xcore.xcell18.mb)=0 v(xcore.xcell18.q)={vdd} v(xcore.xcell18.qb)=0
.ic v(xcore.xcell18.sb)=0 v(xcore.xcell18.s)={vdd}
.nodeset v(xcore.xcell19.m)={vdd} v(xcore.xcell19.mb)=0 v(xcore.xcell19.q)={vdd} v(xcore.xcell19.qb)=0
.ic v(xcore.xcell19.sb)=0 v(xcore.xcell19.s)={vdd}
.nodeset v(xcore.xcell20.m)={vdd} v(xcore.xcell20.mb)=0 v(xcore.xcell20.q)={vdd} v(xcore.xcell20.qb)=0
.ic v(xcore.xcell20.sb)=0 v(xcore.xcell20.s)={vdd}
.nodeset v(xcore.xcell21.m)={vdd} v(xcore.xcell21.mb)=0 v(xcore.xcell21.q)={vdd} v(xcore.xcell21.qb)=0
.ic v(xcore.xcell21.sb)=0 v(xcore.xcell21.s)={vdd}
.nodeset v(xcore.xcell22.m)={vdd} v(xcore.xcell22.mb)=0 v(xcore.xcell22.q)={vdd} v(xcore.xcell22.qb)=0
.ic v(xcore.xcell22.sb)=0 v(xcore.xcell22.s)={vdd}
.nodeset v(xcore.xcell23.m)={vdd} v(xcore.xcell23.mb)=0 v(xcore.xcell23.q)={vdd} v(xcore.xcell23.qb)=0
.ic v(xcore.xcell23.sb)=0 v(xcore.xcell23.s)={vdd}
.nodeset v(xcore.xcell24.m)={vdd} v(xcore.xcell24.mb)=0 v(xcore.xcell24.q)={vdd} v(xcore.xcell24.qb)=0
.ic v(xcore.xcell24.sb)=0 v(xcore.xcell24.s)={vdd}
.nodeset v(xcore.xcell25.m)={vdd} v(xcore.xcell25.mb)=0 v(xcore.xcell25.q)={vdd} v(xcore.xcell25.qb)=0
.ic v(xcore.xcell25.sb)=0 v(xcore.xcell25.s)={vdd}
.nodeset v(xcore.xcell26.m)={vdd} v(xcore.xcell26.mb)=0 v(xcore.xcell26.q)={vdd} v(xcore.xcell26.qb)=0
.ic v(xcore.xcell26.sb)=0 v(xcore.xcell26.s)={vdd}
.nodeset v(xcore.xcell27.m)={vdd} v(xcore.xcell27.mb)=0 v(xcore.xcell27.q)={vdd} v(xcore.xcell27.qb)=0
.ic v(xcore.xcell27.sb)=0 v(xcore.xcell27.s)={vdd}
.nodeset v(xcore.xcell28.m)={vdd} v(xcore.xcell28.mb)=0 v(xcore.xcell28.q)={vdd} v(xcore.xcell28.qb)=0
.ic v(xcore.xcell28.sb)=0 v(xcore.xcell28.s)={vdd}
.nodeset v(xcore.xcell29.m)={vdd} v(xcore.xcell29.mb)=0 v(xcore.xcell29.q)={vdd} v(xcore.xcell29.qb)=0
.ic v(xcore.xcell29.sb)=0 v(xcore.xcell29.s)={vdd}
.nodeset v(xcore.xlsb0.m)={vdd} v(xcore.xlsb0.mb)=0 v(xcore.xlsb0.q)={vdd} v(xcore.xlsb0.qb)=0
.ic v(xcore.xlsb0.sb)=0 v(xcore.xlsb0.s)={vdd}
.nodeset v(xcore.xlsb1.m)={vdd} v(xcore.xlsb1.mb)=0 v(xcore.xlsb1.q)={vdd} v(xcore.xlsb1.qb)=0
.ic v(xcore.xlsb1.sb)=0 v(xcore.xlsb1.s)={vdd}
.nodeset v(xcore.xlsb2.m)={vdd} v(xcore.xlsb2.mb)=0 v(xcore.xlsb2.q)={vdd} v(xcore.xlsb2.qb)=0
.ic v(xcore.xlsb2.sb)=0 v(xcore.xlsb2.s)={vdd}
.nodeset v(xcore.xlsb3.m)={vdd} v(xcore.xlsb3.mb)=0 v(xcore.xlsb3.q)={vdd} v(xcore.xlsb3.qb)=0
.ic v(xcore.xlsb3.sb)=0 v(xcore.xlsb3.s)={vdd}
