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
* state (q high, as after code 255) and not at the balance point that gmin stepping can find. A switch
* from a source holds sb low and s high in each cell through the operating point and opens in the
* first picosecond of the transient, with 1 Tohm left across it. An .ic held the same nodes, but
* ngspice clears each held node's row by a search of every node in every iteration of the operating
* point, which on the extracted core took 80% of the operating point's time.
vhold_high hold_high 0 {vdd}
vhold_on hold_on 0 pwl(0 1 1p 0)
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12
shold_xcell0_sb xcore.xcell0.sb 0 hold_on 0 hold_switch
shold_xcell0_s xcore.xcell0.s hold_high hold_on 0 hold_switch
shold_xcell1_sb xcore.xcell1.sb 0 hold_on 0 hold_switch
shold_xcell1_s xcore.xcell1.s hold_high hold_on 0 hold_switch
shold_xcell2_sb xcore.xcell2.sb 0 hold_on 0 hold_switch
shold_xcell2_s xcore.xcell2.s hold_high hold_on 0 hold_switch
shold_xcell3_sb xcore.xcell3.sb 0 hold_on 0 hold_switch
shold_xcell3_s xcore.xcell3.s hold_high hold_on 0 hold_switch
shold_xcell4_sb xcore.xcell4.sb 0 hold_on 0 hold_switch
shold_xcell4_s xcore.xcell4.s hold_high hold_on 0 hold_switch
shold_xcell5_sb xcore.xcell5.sb 0 hold_on 0 hold_switch
shold_xcell5_s xcore.xcell5.s hold_high hold_on 0 hold_switch
shold_xcell6_sb xcore.xcell6.sb 0 hold_on 0 hold_switch
shold_xcell6_s xcore.xcell6.s hold_high hold_on 0 hold_switch
shold_xcell7_sb xcore.xcell7.sb 0 hold_on 0 hold_switch
shold_xcell7_s xcore.xcell7.s hold_high hold_on 0 hold_switch
shold_xcell8_sb xcore.xcell8.sb 0 hold_on 0 hold_switch
shold_xcell8_s xcore.xcell8.s hold_high hold_on 0 hold_switch
shold_xcell9_sb xcore.xcell9.sb 0 hold_on 0 hold_switch
shold_xcell9_s xcore.xcell9.s hold_high hold_on 0 hold_switch
shold_xcell10_sb xcore.xcell10.sb 0 hold_on 0 hold_switch
shold_xcell10_s xcore.xcell10.s hold_high hold_on 0 hold_switch
shold_xcell11_sb xcore.xcell11.sb 0 hold_on 0 hold_switch
shold_xcell11_s xcore.xcell11.s hold_high hold_on 0 hold_switch
shold_xcell12_sb xcore.xcell12.sb 0 hold_on 0 hold_switch
shold_xcell12_s xcore.xcell12.s hold_high hold_on 0 hold_switch
shold_xcell13_sb xcore.xcell13.sb 0 hold_on 0 hold_switch
shold_xcell13_s xcore.xcell13.s hold_high hold_on 0 hold_switch
shold_xcell14_sb xcore.xcell14.sb 0 hold_on 0 hold_switch
shold_xcell14_s xcore.xcell14.s hold_high hold_on 0 hold_switch
shold_xcell15_sb xcore.xcell15.sb 0 hold_on 0 hold_switch
shold_xcell15_s xcore.xcell15.s hold_high hold_on 0 hold_switch
shold_xcell16_sb xcore.xcell16.sb 0 hold_on 0 hold_switch
shold_xcell16_s xcore.xcell16.s hold_high hold_on 0 hold_switch
shold_xcell17_sb xcore.xcell17.sb 0 hold_on 0 hold_switch
shold_xcell17_s xcore.xcell17.s hold_high hold_on 0 hold_switch
shold_xcell18_sb xcore.xcell18.sb 0 hold_on 0 hold_switch
shold_xcell18_s xcore.xcell18.s hold_high hold_on 0 hold_switch
shold_xcell19_sb xcore.xcell19.sb 0 hold_on 0 hold_switch
shold_xcell19_s xcore.xcell19.s hold_high hold_on 0 hold_switch
shold_xcell20_sb xcore.xcell20.sb 0 hold_on 0 hold_switch
shold_xcell20_s xcore.xcell20.s hold_high hold_on 0 hold_switch
shold_xcell21_sb xcore.xcell21.sb 0 hold_on 0 hold_switch
shold_xcell21_s xcore.xcell21.s hold_high hold_on 0 hold_switch
shold_xcell22_sb xcore.xcell22.sb 0 hold_on 0 hold_switch
shold_xcell22_s xcore.xcell22.s hold_high hold_on 0 hold_switch
shold_xcell23_sb xcore.xcell23.sb 0 hold_on 0 hold_switch
shold_xcell23_s xcore.xcell23.s hold_high hold_on 0 hold_switch
shold_xcell24_sb xcore.xcell24.sb 0 hold_on 0 hold_switch
shold_xcell24_s xcore.xcell24.s hold_high hold_on 0 hold_switch
shold_xcell25_sb xcore.xcell25.sb 0 hold_on 0 hold_switch
shold_xcell25_s xcore.xcell25.s hold_high hold_on 0 hold_switch
shold_xcell26_sb xcore.xcell26.sb 0 hold_on 0 hold_switch
shold_xcell26_s xcore.xcell26.s hold_high hold_on 0 hold_switch
shold_xcell27_sb xcore.xcell27.sb 0 hold_on 0 hold_switch
shold_xcell27_s xcore.xcell27.s hold_high hold_on 0 hold_switch
shold_xcell28_sb xcore.xcell28.sb 0 hold_on 0 hold_switch
shold_xcell28_s xcore.xcell28.s hold_high hold_on 0 hold_switch
shold_xcell29_sb xcore.xcell29.sb 0 hold_on 0 hold_switch
shold_xcell29_s xcore.xcell29.s hold_high hold_on 0 hold_switch
shold_xlsb0_sb xcore.xlsb0.sb 0 hold_on 0 hold_switch
shold_xlsb0_s xcore.xlsb0.s hold_high hold_on 0 hold_switch
shold_xlsb1_sb xcore.xlsb1.sb 0 hold_on 0 hold_switch
shold_xlsb1_s xcore.xlsb1.s hold_high hold_on 0 hold_switch
shold_xlsb2_sb xcore.xlsb2.sb 0 hold_on 0 hold_switch
shold_xlsb2_s xcore.xlsb2.s hold_high hold_on 0 hold_switch
shold_xlsb3_sb xcore.xlsb3.sb 0 hold_on 0 hold_switch
shold_xlsb3_s xcore.xlsb3.s hold_high hold_on 0 hold_switch
