* testmode: operating points of the whole core, normal mode and then each half-unit parked
.include ../spice/ronsel_core.spice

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
* Normal mode at code 255 with clk low. The .control section parks each half-unit in turn.
vclock clock_source 0 0
vcode code 0 {dvdd}
vtest test 0 0
vtsel0 park0 0 0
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
vtsel29 park29 0 0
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
* Every cell holds d = 1, so q is high and outp is on. With ck low the master follows d and the slaves hold q and qb.
* Gmin stepping drops nodesets, and the cell's two slaves are separate latches that settle alike, so
* q and qb would rise together and pull both gates down. A source holds sb low and s high in each
* cell, the state that the slaves keep by themselves, so it carries only leakage (under 40 pA at tt,
* normal mode and the first park). An .ic held the same nodes, but ngspice clears each held node's row
* by a search of every node in every iteration, which on the extracted core took 80% of an operating
* point's time (41.6 s of analysis against 7.2 s, at tt).
vhold_xcell0_sb xcore.xcell0.sb 0 0
vhold_xcell0_s xcore.xcell0.s 0 {vdd}
vhold_xcell1_sb xcore.xcell1.sb 0 0
vhold_xcell1_s xcore.xcell1.s 0 {vdd}
vhold_xcell2_sb xcore.xcell2.sb 0 0
vhold_xcell2_s xcore.xcell2.s 0 {vdd}
vhold_xcell3_sb xcore.xcell3.sb 0 0
vhold_xcell3_s xcore.xcell3.s 0 {vdd}
vhold_xcell4_sb xcore.xcell4.sb 0 0
vhold_xcell4_s xcore.xcell4.s 0 {vdd}
vhold_xcell5_sb xcore.xcell5.sb 0 0
vhold_xcell5_s xcore.xcell5.s 0 {vdd}
vhold_xcell6_sb xcore.xcell6.sb 0 0
vhold_xcell6_s xcore.xcell6.s 0 {vdd}
vhold_xcell7_sb xcore.xcell7.sb 0 0
vhold_xcell7_s xcore.xcell7.s 0 {vdd}
vhold_xcell8_sb xcore.xcell8.sb 0 0
vhold_xcell8_s xcore.xcell8.s 0 {vdd}
vhold_xcell9_sb xcore.xcell9.sb 0 0
vhold_xcell9_s xcore.xcell9.s 0 {vdd}
vhold_xcell10_sb xcore.xcell10.sb 0 0
vhold_xcell10_s xcore.xcell10.s 0 {vdd}
vhold_xcell11_sb xcore.xcell11.sb 0 0
vhold_xcell11_s xcore.xcell11.s 0 {vdd}
vhold_xcell12_sb xcore.xcell12.sb 0 0
vhold_xcell12_s xcore.xcell12.s 0 {vdd}
vhold_xcell13_sb xcore.xcell13.sb 0 0
vhold_xcell13_s xcore.xcell13.s 0 {vdd}
vhold_xcell14_sb xcore.xcell14.sb 0 0
vhold_xcell14_s xcore.xcell14.s 0 {vdd}
vhold_xcell15_sb xcore.xcell15.sb 0 0
vhold_xcell15_s xcore.xcell15.s 0 {vdd}
vhold_xcell16_sb xcore.xcell16.sb 0 0
vhold_xcell16_s xcore.xcell16.s 0 {vdd}
vhold_xcell17_sb xcore.xcell17.sb 0 0
vhold_xcell17_s xcore.xcell17.s 0 {vdd}
vhold_xcell18_sb xcore.xcell18.sb 0 0
vhold_xcell18_s xcore.xcell18.s 0 {vdd}
vhold_xcell19_sb xcore.xcell19.sb 0 0
vhold_xcell19_s xcore.xcell19.s 0 {vdd}
vhold_xcell20_sb xcore.xcell20.sb 0 0
vhold_xcell20_s xcore.xcell20.s 0 {vdd}
vhold_xcell21_sb xcore.xcell21.sb 0 0
vhold_xcell21_s xcore.xcell21.s 0 {vdd}
vhold_xcell22_sb xcore.xcell22.sb 0 0
vhold_xcell22_s xcore.xcell22.s 0 {vdd}
vhold_xcell23_sb xcore.xcell23.sb 0 0
vhold_xcell23_s xcore.xcell23.s 0 {vdd}
vhold_xcell24_sb xcore.xcell24.sb 0 0
vhold_xcell24_s xcore.xcell24.s 0 {vdd}
vhold_xcell25_sb xcore.xcell25.sb 0 0
vhold_xcell25_s xcore.xcell25.s 0 {vdd}
vhold_xcell26_sb xcore.xcell26.sb 0 0
vhold_xcell26_s xcore.xcell26.s 0 {vdd}
vhold_xcell27_sb xcore.xcell27.sb 0 0
vhold_xcell27_s xcore.xcell27.s 0 {vdd}
vhold_xcell28_sb xcore.xcell28.sb 0 0
vhold_xcell28_s xcore.xcell28.s 0 {vdd}
vhold_xcell29_sb xcore.xcell29.sb 0 0
vhold_xcell29_s xcore.xcell29.s 0 {vdd}
vhold_xlsb0_sb xcore.xlsb0.sb 0 0
vhold_xlsb0_s xcore.xlsb0.s 0 {vdd}
vhold_xlsb1_sb xcore.xlsb1.sb 0 0
vhold_xlsb1_s xcore.xlsb1.s 0 {vdd}
vhold_xlsb2_sb xcore.xlsb2.sb 0 0
vhold_xlsb2_s xcore.xlsb2.s 0 {vdd}
vhold_xlsb3_sb xcore.xlsb3.sb 0 0
vhold_xlsb3_s xcore.xlsb3.s 0 {vdd}
* ring nodes near their trip point, a start from which the oscillator alone converges
.nodeset v(xcore.xosc.n[1])=0.9 v(xcore.xosc.n[2])=0.9 v(xcore.xosc.n[3])=0.9 v(xcore.xosc.n[4])=0.9 v(xcore.xosc.n[5])=0.9

* The shift is read to 0.01%, so currents must balance well below that.
* The whole core never converges by plain Newton from the nodesets, so each op goes to gmin stepping at once.
.options klu reltol=1e-5 noopiter

.control
set num_threads=1

* SAVED VECTORS
save xcore.osc xcore.vbp xcore.vbc xcore.t[0] xcore.t[1] xcore.t[2] xcore.t[3] xcore.t[4] xcore.t[5] xcore.t[6]
save xcore.t[7] xcore.t[8] xcore.t[9] xcore.t[10] xcore.t[11] xcore.t[12] xcore.t[13] xcore.t[14] xcore.t[15] xcore.t[16]
save xcore.t[17] xcore.t[18] xcore.t[19] xcore.t[20] xcore.t[21] xcore.t[22] xcore.t[23] xcore.t[24] xcore.t[25] xcore.t[26]
save xcore.t[27] xcore.t[28] xcore.t[29] xcore.xcell0.gp xcore.xcell0.gn xcore.xcell1.gp xcore.xcell1.gn xcore.xcell2.gp xcore.xcell2.gn xcore.xcell3.gp
save xcore.xcell3.gn xcore.xcell4.gp xcore.xcell4.gn xcore.xcell5.gp xcore.xcell5.gn xcore.xcell6.gp xcore.xcell6.gn xcore.xcell7.gp xcore.xcell7.gn xcore.xcell8.gp
save xcore.xcell8.gn xcore.xcell9.gp xcore.xcell9.gn xcore.xcell10.gp xcore.xcell10.gn xcore.xcell11.gp xcore.xcell11.gn xcore.xcell12.gp xcore.xcell12.gn xcore.xcell13.gp
save xcore.xcell13.gn xcore.xcell14.gp xcore.xcell14.gn xcore.xcell15.gp xcore.xcell15.gn xcore.xcell16.gp xcore.xcell16.gn xcore.xcell17.gp xcore.xcell17.gn xcore.xcell18.gp
save xcore.xcell18.gn xcore.xcell19.gp xcore.xcell19.gn xcore.xcell20.gp xcore.xcell20.gn xcore.xcell21.gp xcore.xcell21.gn xcore.xcell22.gp xcore.xcell22.gn xcore.xcell23.gp
save xcore.xcell23.gn xcore.xcell24.gp xcore.xcell24.gn xcore.xcell25.gp xcore.xcell25.gn xcore.xcell26.gp xcore.xcell26.gn xcore.xcell27.gp xcore.xcell27.gn xcore.xcell28.gp
save xcore.xcell28.gn xcore.xcell29.gp xcore.xcell29.gn xcore.xlsb0.gp xcore.xlsb0.gn xcore.xlsb1.gp xcore.xlsb1.gn xcore.xlsb2.gp xcore.xlsb2.gn xcore.xlsb3.gp
save xcore.xlsb3.gn
save i(v.xcore.vt0) i(v.xcore.vt1) i(v.xcore.vt2) i(v.xcore.vt3) i(v.xcore.vt4) i(v.xcore.vt5) i(v.xcore.vt6) i(v.xcore.vt7) i(v.xcore.vt8) i(v.xcore.vt9)
save i(v.xcore.vt10) i(v.xcore.vt11) i(v.xcore.vt12) i(v.xcore.vt13) i(v.xcore.vt14) i(v.xcore.vt15) i(v.xcore.vt16) i(v.xcore.vt17) i(v.xcore.vt18) i(v.xcore.vt19)
save i(v.xcore.vt20) i(v.xcore.vt21) i(v.xcore.vt22) i(v.xcore.vt23) i(v.xcore.vt24) i(v.xcore.vt25) i(v.xcore.vt26) i(v.xcore.vt27) i(v.xcore.vt28) i(v.xcore.vt29)
save i(v.xcore.vbus)

* NORMAL MODE
* Each point is the operating point of a 1 ps transient, the first row that wrdata writes.
set wr_singlescale
set wr_vecnames
tran 1p 1p
echo "plot $curplot" > normal.plot
wrdata normal.txt all

* EACH HALF-UNIT PARKED
* osc_en high gates the latch clock off, as in the core. Every point starts afresh from the .ic values.
let supply = @vdvdd[dc]
set supply = "$&supply"
alter vtest dc = $supply
foreach half 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  alter vtsel$half dc = $supply
  tran 1p 1p
  echo "plot $curplot" > park{$half}.plot
  wrdata park{$half}.txt all
  alter vtsel$half dc = 0
end
.endc
.end
