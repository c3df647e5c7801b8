* testmode park at ss_cold: one settled transient park beside the operating point of the same park
.include build/models/ss_cold.spice
.include build/netlist/ronsel_array.spice
.include build/netlist/ronsel_bias.spice
.include build/netlist/ronsel_latch.spice
.include build/netlist/ronsel_latch_lsb1.spice
.include build/netlist/ronsel_latch_lsb2.spice
.include build/netlist/ronsel_latch_lsb4.spice
.include build/netlist/ronsel_osc.spice
.include build/netlist/ronsel_load.spice
.include spice/ronsel_core.spice

* The core comes first, so that the array takes the same mismatch draws as in every other deck.
xcore vdd 0 iref clk
+ hu_d[29] hu_d[28] hu_d[27] hu_d[26] hu_d[25] hu_d[24] hu_d[23] hu_d[22] hu_d[21] hu_d[20] hu_d[19] hu_d[18] hu_d[17] hu_d[16] hu_d[15] hu_d[14] hu_d[13] hu_d[12] hu_d[11] hu_d[10] hu_d[9] hu_d[8] hu_d[7] hu_d[6] hu_d[5] hu_d[4] hu_d[3] hu_d[2] hu_d[1] hu_d[0]
+ lsb_d[3] lsb_d[2] lsb_d[1] lsb_d[0]
+ tsel[29] tsel[28] tsel[27] tsel[26] tsel[25] tsel[24] tsel[23] tsel[22] tsel[21] tsel[20] tsel[19] tsel[18] tsel[17] tsel[16] tsel[15] tsel[14] tsel[13] tsel[12] tsel[11] tsel[10] tsel[9] tsel[8] tsel[7] tsel[6] tsel[5] tsel[4] tsel[3] tsel[2] tsel[1] tsel[0]
+ osc_en 0 osc_clk outp outn
+ ronsel_core

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref iref 0 31.37u

* LOADS
* 1 pF a side
xcloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1
xcloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1

* INPUTS
* The operating point takes the dc values: half-unit 0 parked. The transient starts in normal mode,
* parks half-unit 29 from 20 ns as a dummy, then half-unit 0 from 220 ns. clk stays low.
vclock clock_source 0 0
vcode code 0 {dvdd}
vtest test 0 dc {dvdd} pwl(0 0 20n 0 20.1n {dvdd})
vtsel0 park0 0 dc {dvdd} pwl(0 0 220n 0 220.1n {dvdd})
vtsel1 park1 0 0
vtsel2 park2 0 0
vtsel3 park3 0 0
vtsel4 park4 0 0
vtsel5 park5 0 0
vtsel6 park6 0 0
vtsel7 park7 0 0
vtsel8 park8 0 0
vtsel9 park9 0 0
vtsel10 park10 0 0
vtsel11 park11 0 0
vtsel12 park12 0 0
vtsel13 park13 0 0
vtsel14 park14 0 0
vtsel15 park15 0 0
vtsel16 park16 0 0
vtsel17 park17 0 0
vtsel18 park18 0 0
vtsel19 park19 0 0
vtsel20 park20 0 0
vtsel21 park21 0 0
vtsel22 park22 0 0
vtsel23 park23 0 0
vtsel24 park24 0 0
vtsel25 park25 0 0
vtsel26 park26 0 0
vtsel27 park27 0 0
vtsel28 park28 0 0
vtsel29 park29 0 dc 0 pwl(0 0 20n 0 20.1n {dvdd} 220n {dvdd} 220.1n 0)
xclock clock_source 0 0 dvdd dvdd clk sky130_fd_sc_hd__clkbuf_4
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
xbtsel0 park0 0 0 dvdd dvdd tsel[0] sky130_fd_sc_hd__buf_2
xbtsel1 park1 0 0 dvdd dvdd tsel[1] sky130_fd_sc_hd__buf_2
xbtsel2 park2 0 0 dvdd dvdd tsel[2] sky130_fd_sc_hd__buf_2
xbtsel3 park3 0 0 dvdd dvdd tsel[3] sky130_fd_sc_hd__buf_2
xbtsel4 park4 0 0 dvdd dvdd tsel[4] sky130_fd_sc_hd__buf_2
xbtsel5 park5 0 0 dvdd dvdd tsel[5] sky130_fd_sc_hd__buf_2
xbtsel6 park6 0 0 dvdd dvdd tsel[6] sky130_fd_sc_hd__buf_2
xbtsel7 park7 0 0 dvdd dvdd tsel[7] sky130_fd_sc_hd__buf_2
xbtsel8 park8 0 0 dvdd dvdd tsel[8] sky130_fd_sc_hd__buf_2
xbtsel9 park9 0 0 dvdd dvdd tsel[9] sky130_fd_sc_hd__buf_2
xbtsel10 park10 0 0 dvdd dvdd tsel[10] sky130_fd_sc_hd__buf_2
xbtsel11 park11 0 0 dvdd dvdd tsel[11] sky130_fd_sc_hd__buf_2
xbtsel12 park12 0 0 dvdd dvdd tsel[12] sky130_fd_sc_hd__buf_2
xbtsel13 park13 0 0 dvdd dvdd tsel[13] sky130_fd_sc_hd__buf_2
xbtsel14 park14 0 0 dvdd dvdd tsel[14] sky130_fd_sc_hd__buf_2
xbtsel15 park15 0 0 dvdd dvdd tsel[15] sky130_fd_sc_hd__buf_2
xbtsel16 park16 0 0 dvdd dvdd tsel[16] sky130_fd_sc_hd__buf_2
xbtsel17 park17 0 0 dvdd dvdd tsel[17] sky130_fd_sc_hd__buf_2
xbtsel18 park18 0 0 dvdd dvdd tsel[18] sky130_fd_sc_hd__buf_2
xbtsel19 park19 0 0 dvdd dvdd tsel[19] sky130_fd_sc_hd__buf_2
xbtsel20 park20 0 0 dvdd dvdd tsel[20] sky130_fd_sc_hd__buf_2
xbtsel21 park21 0 0 dvdd dvdd tsel[21] sky130_fd_sc_hd__buf_2
xbtsel22 park22 0 0 dvdd dvdd tsel[22] sky130_fd_sc_hd__buf_2
xbtsel23 park23 0 0 dvdd dvdd tsel[23] sky130_fd_sc_hd__buf_2
xbtsel24 park24 0 0 dvdd dvdd tsel[24] sky130_fd_sc_hd__buf_2
xbtsel25 park25 0 0 dvdd dvdd tsel[25] sky130_fd_sc_hd__buf_2
xbtsel26 park26 0 0 dvdd dvdd tsel[26] sky130_fd_sc_hd__buf_2
xbtsel27 park27 0 0 dvdd dvdd tsel[27] sky130_fd_sc_hd__buf_2
xbtsel28 park28 0 0 dvdd dvdd tsel[28] sky130_fd_sc_hd__buf_2
xbtsel29 park29 0 0 dvdd dvdd tsel[29] sky130_fd_sc_hd__buf_2
xbosc_en test 0 0 dvdd dvdd osc_en sky130_fd_sc_hd__buf_2
* the front end's input pin on the oscillator output
xosc_load osc_clk 0 0 dvdd dvdd osc_sensed sky130_fd_sc_hd__buf_2

* LATCH STATES
* Every cell holds d = 1, so q is high and outp is on. With ck low the master follows d and the slave holds q.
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
* ring nodes near their trip point, a start from which the oscillator alone converges
.nodeset v(xcore.xosc.n[1])=0.9 v(xcore.xosc.n[2])=0.9 v(xcore.xosc.n[3])=0.9 v(xcore.xosc.n[4])=0.9 v(xcore.xosc.n[5])=0.9

* The whole core never converges by plain Newton from the nodesets, so each op goes to gmin stepping at once.
.options klu reltol=1e-4 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save osc_clk xcore.osc xcore.t[0] xcore.vbp xcore.vbc xcore.xcell0.gp xcore.xcell0.gn
save @m.xcore.xcell0.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell0.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell0.xmsn.msky130_fd_pr__pfet_01v8_lvt[id]

* OPERATING POINT OF THE PARK
* The first row of a 1 ps transient with the park's sources held at their dc values, because
* only an .ic holds the cells' second slaves through gmin stepping.
let supply = @vdvdd[dc]
alter @vtest[pwl] = [ 0 $&supply 1 $&supply ]
alter @vtsel0[pwl] = [ 0 $&supply 1 $&supply ]
tran 1p 1p
echo "plot $curplot" > build/records/park_op.plot
wrdata build/records/park_op.txt all
alter @vtest[pwl] = [ 0 0 20n 0 20.1n $&supply ]
alter @vtsel0[pwl] = [ 0 0 220n 0 220.1n $&supply ]

* TRANSIENT
tran 0.1n 520n 0 0.1n
wrdata build/records/park_wave.txt v(osc_clk) v(xcore.osc) v("xcore.t[0]") v(xcore.vbp) v(xcore.vbc) v(xcore.xcell0.gp) v(xcore.xcell0.gn)
+ @m.xcore.xcell0.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcell0.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcell0.xmsn.msky130_fd_pr__pfet_01v8_lvt[id]
rusage time
.endc
.end
