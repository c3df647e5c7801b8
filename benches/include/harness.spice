* Whole-circuit harness: core, loads, clock, reference and the front end in d_cosim
* Every deck defines the model 'frontend' with its own plusargs before including this file.

* The core comes first, so that the array takes the same mismatch draws in every deck.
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

* CLOCK
* 100 MHz, first rising edge at 5 ns, through a kit clock buffer
vclock clock_source 0 pulse(0 {dvdd} 5n 100p 100p 4.9n 10n)
xclock clock_source 0 0 dvdd dvdd clk sky130_fd_sc_hd__clkbuf_4

* FRONT END
* The cosimulated outputs change 0.3 ns after clk falls, about a synthesised register's clock to output.
.model sense adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high={dvdd} out_undef=0 t_rise=100p t_fall=100p)
asense [osc_clk clk] [fosc fclk] sense
afrontend [fosc fclk]
+ [fhu29 fhu28 fhu27 fhu26 fhu25 fhu24 fhu23 fhu22 fhu21 fhu20 fhu19 fhu18 fhu17 fhu16 fhu15 fhu14 fhu13 fhu12 fhu11 fhu10 fhu9 fhu8 fhu7 fhu6 fhu5 fhu4 fhu3 fhu2 fhu1 fhu0 flsb3 flsb2 flsb1 flsb0 ftsel29 ftsel28 ftsel27 ftsel26 ftsel25 ftsel24 ftsel23 ftsel22 ftsel21 ftsel20 ftsel19 ftsel18 ftsel17 ftsel16 ftsel15 ftsel14 ftsel13 ftsel12 ftsel11 ftsel10 ftsel9 ftsel8 ftsel7 ftsel6 ftsel5 ftsel4 ftsel3 ftsel2 ftsel1 ftsel0 fosc_en]
+ frontend
adrive [fhu29 fhu28 fhu27 fhu26 fhu25 fhu24 fhu23 fhu22 fhu21 fhu20 fhu19 fhu18 fhu17 fhu16 fhu15 fhu14 fhu13 fhu12 fhu11 fhu10 fhu9 fhu8 fhu7 fhu6 fhu5 fhu4 fhu3 fhu2 fhu1 fhu0 flsb3 flsb2 flsb1 flsb0 ftsel29 ftsel28 ftsel27 ftsel26 ftsel25 ftsel24 ftsel23 ftsel22 ftsel21 ftsel20 ftsel19 ftsel18 ftsel17 ftsel16 ftsel15 ftsel14 ftsel13 ftsel12 ftsel11 ftsel10 ftsel9 ftsel8 ftsel7 ftsel6 ftsel5 ftsel4 ftsel3 ftsel2 ftsel1 ftsel0 fosc_en]
+ [ahu29 ahu28 ahu27 ahu26 ahu25 ahu24 ahu23 ahu22 ahu21 ahu20 ahu19 ahu18 ahu17 ahu16 ahu15 ahu14 ahu13 ahu12 ahu11 ahu10 ahu9 ahu8 ahu7 ahu6 ahu5 ahu4 ahu3 ahu2 ahu1 ahu0 alsb3 alsb2 alsb1 alsb0 atsel29 atsel28 atsel27 atsel26 atsel25 atsel24 atsel23 atsel22 atsel21 atsel20 atsel19 atsel18 atsel17 atsel16 atsel15 atsel14 atsel13 atsel12 atsel11 atsel10 atsel9 atsel8 atsel7 atsel6 atsel5 atsel4 atsel3 atsel2 atsel1 atsel0 aosc_en]
+ drive

* kit buffers between the front end and the core
xbhu0 ahu0 0 0 dvdd dvdd hu_d[0] sky130_fd_sc_hd__buf_2
xbhu1 ahu1 0 0 dvdd dvdd hu_d[1] sky130_fd_sc_hd__buf_2
xbhu2 ahu2 0 0 dvdd dvdd hu_d[2] sky130_fd_sc_hd__buf_2
xbhu3 ahu3 0 0 dvdd dvdd hu_d[3] sky130_fd_sc_hd__buf_2
xbhu4 ahu4 0 0 dvdd dvdd hu_d[4] sky130_fd_sc_hd__buf_2
xbhu5 ahu5 0 0 dvdd dvdd hu_d[5] sky130_fd_sc_hd__buf_2
xbhu6 ahu6 0 0 dvdd dvdd hu_d[6] sky130_fd_sc_hd__buf_2
xbhu7 ahu7 0 0 dvdd dvdd hu_d[7] sky130_fd_sc_hd__buf_2
xbhu8 ahu8 0 0 dvdd dvdd hu_d[8] sky130_fd_sc_hd__buf_2
xbhu9 ahu9 0 0 dvdd dvdd hu_d[9] sky130_fd_sc_hd__buf_2
xbhu10 ahu10 0 0 dvdd dvdd hu_d[10] sky130_fd_sc_hd__buf_2
xbhu11 ahu11 0 0 dvdd dvdd hu_d[11] sky130_fd_sc_hd__buf_2
xbhu12 ahu12 0 0 dvdd dvdd hu_d[12] sky130_fd_sc_hd__buf_2
xbhu13 ahu13 0 0 dvdd dvdd hu_d[13] sky130_fd_sc_hd__buf_2
xbhu14 ahu14 0 0 dvdd dvdd hu_d[14] sky130_fd_sc_hd__buf_2
xbhu15 ahu15 0 0 dvdd dvdd hu_d[15] sky130_fd_sc_hd__buf_2
xbhu16 ahu16 0 0 dvdd dvdd hu_d[16] sky130_fd_sc_hd__buf_2
xbhu17 ahu17 0 0 dvdd dvdd hu_d[17] sky130_fd_sc_hd__buf_2
xbhu18 ahu18 0 0 dvdd dvdd hu_d[18] sky130_fd_sc_hd__buf_2
xbhu19 ahu19 0 0 dvdd dvdd hu_d[19] sky130_fd_sc_hd__buf_2
xbhu20 ahu20 0 0 dvdd dvdd hu_d[20] sky130_fd_sc_hd__buf_2
xbhu21 ahu21 0 0 dvdd dvdd hu_d[21] sky130_fd_sc_hd__buf_2
xbhu22 ahu22 0 0 dvdd dvdd hu_d[22] sky130_fd_sc_hd__buf_2
xbhu23 ahu23 0 0 dvdd dvdd hu_d[23] sky130_fd_sc_hd__buf_2
xbhu24 ahu24 0 0 dvdd dvdd hu_d[24] sky130_fd_sc_hd__buf_2
xbhu25 ahu25 0 0 dvdd dvdd hu_d[25] sky130_fd_sc_hd__buf_2
xbhu26 ahu26 0 0 dvdd dvdd hu_d[26] sky130_fd_sc_hd__buf_2
xbhu27 ahu27 0 0 dvdd dvdd hu_d[27] sky130_fd_sc_hd__buf_2
xbhu28 ahu28 0 0 dvdd dvdd hu_d[28] sky130_fd_sc_hd__buf_2
xbhu29 ahu29 0 0 dvdd dvdd hu_d[29] sky130_fd_sc_hd__buf_2
xblsb0 alsb0 0 0 dvdd dvdd lsb_d[0] sky130_fd_sc_hd__buf_2
xblsb1 alsb1 0 0 dvdd dvdd lsb_d[1] sky130_fd_sc_hd__buf_2
xblsb2 alsb2 0 0 dvdd dvdd lsb_d[2] sky130_fd_sc_hd__buf_2
xblsb3 alsb3 0 0 dvdd dvdd lsb_d[3] sky130_fd_sc_hd__buf_2
xbtsel0 atsel0 0 0 dvdd dvdd tsel[0] sky130_fd_sc_hd__buf_2
xbtsel1 atsel1 0 0 dvdd dvdd tsel[1] sky130_fd_sc_hd__buf_2
xbtsel2 atsel2 0 0 dvdd dvdd tsel[2] sky130_fd_sc_hd__buf_2
xbtsel3 atsel3 0 0 dvdd dvdd tsel[3] sky130_fd_sc_hd__buf_2
xbtsel4 atsel4 0 0 dvdd dvdd tsel[4] sky130_fd_sc_hd__buf_2
xbtsel5 atsel5 0 0 dvdd dvdd tsel[5] sky130_fd_sc_hd__buf_2
xbtsel6 atsel6 0 0 dvdd dvdd tsel[6] sky130_fd_sc_hd__buf_2
xbtsel7 atsel7 0 0 dvdd dvdd tsel[7] sky130_fd_sc_hd__buf_2
xbtsel8 atsel8 0 0 dvdd dvdd tsel[8] sky130_fd_sc_hd__buf_2
xbtsel9 atsel9 0 0 dvdd dvdd tsel[9] sky130_fd_sc_hd__buf_2
xbtsel10 atsel10 0 0 dvdd dvdd tsel[10] sky130_fd_sc_hd__buf_2
xbtsel11 atsel11 0 0 dvdd dvdd tsel[11] sky130_fd_sc_hd__buf_2
xbtsel12 atsel12 0 0 dvdd dvdd tsel[12] sky130_fd_sc_hd__buf_2
xbtsel13 atsel13 0 0 dvdd dvdd tsel[13] sky130_fd_sc_hd__buf_2
xbtsel14 atsel14 0 0 dvdd dvdd tsel[14] sky130_fd_sc_hd__buf_2
xbtsel15 atsel15 0 0 dvdd dvdd tsel[15] sky130_fd_sc_hd__buf_2
xbtsel16 atsel16 0 0 dvdd dvdd tsel[16] sky130_fd_sc_hd__buf_2
xbtsel17 atsel17 0 0 dvdd dvdd tsel[17] sky130_fd_sc_hd__buf_2
xbtsel18 atsel18 0 0 dvdd dvdd tsel[18] sky130_fd_sc_hd__buf_2
xbtsel19 atsel19 0 0 dvdd dvdd tsel[19] sky130_fd_sc_hd__buf_2
xbtsel20 atsel20 0 0 dvdd dvdd tsel[20] sky130_fd_sc_hd__buf_2
xbtsel21 atsel21 0 0 dvdd dvdd tsel[21] sky130_fd_sc_hd__buf_2
xbtsel22 atsel22 0 0 dvdd dvdd tsel[22] sky130_fd_sc_hd__buf_2
xbtsel23 atsel23 0 0 dvdd dvdd tsel[23] sky130_fd_sc_hd__buf_2
xbtsel24 atsel24 0 0 dvdd dvdd tsel[24] sky130_fd_sc_hd__buf_2
xbtsel25 atsel25 0 0 dvdd dvdd tsel[25] sky130_fd_sc_hd__buf_2
xbtsel26 atsel26 0 0 dvdd dvdd tsel[26] sky130_fd_sc_hd__buf_2
xbtsel27 atsel27 0 0 dvdd dvdd tsel[27] sky130_fd_sc_hd__buf_2
xbtsel28 atsel28 0 0 dvdd dvdd tsel[28] sky130_fd_sc_hd__buf_2
xbtsel29 atsel29 0 0 dvdd dvdd tsel[29] sky130_fd_sc_hd__buf_2
xbosc_en aosc_en 0 0 dvdd dvdd osc_en sky130_fd_sc_hd__buf_2
* the front end's input pin on the oscillator output
xosc_load osc_clk 0 0 dvdd dvdd osc_sensed sky130_fd_sc_hd__buf_2

* LATCH START
* The two slaves of a cell are separate latches, and the operating point settles both alike (both
* switches on at tt and ss_cold, both off at ff_hot), which leaves the bias recovering for about
* 100 ns. Holding sb high and s low through the transient's operating point starts every cell
* steering into outn, the state that the reset code 0 gives. A switch from a source holds each node
* and opens in the first picosecond of the transient, with 1 Tohm left across it. An .ic held the same
* nodes, but ngspice clears each held node's row by a search of every node in every iteration of the
* operating point, which on the extracted core took 80% of the operating point's time.
vhold_high hold_high 0 {vdd}
vhold_on hold_on 0 pwl(0 1 1p 0)
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12
shold_xcell0_sb xcore.xcell0.sb hold_high hold_on 0 hold_switch
shold_xcell0_s xcore.xcell0.s 0 hold_on 0 hold_switch
shold_xcell1_sb xcore.xcell1.sb hold_high hold_on 0 hold_switch
shold_xcell1_s xcore.xcell1.s 0 hold_on 0 hold_switch
shold_xcell2_sb xcore.xcell2.sb hold_high hold_on 0 hold_switch
shold_xcell2_s xcore.xcell2.s 0 hold_on 0 hold_switch
shold_xcell3_sb xcore.xcell3.sb hold_high hold_on 0 hold_switch
shold_xcell3_s xcore.xcell3.s 0 hold_on 0 hold_switch
shold_xcell4_sb xcore.xcell4.sb hold_high hold_on 0 hold_switch
shold_xcell4_s xcore.xcell4.s 0 hold_on 0 hold_switch
shold_xcell5_sb xcore.xcell5.sb hold_high hold_on 0 hold_switch
shold_xcell5_s xcore.xcell5.s 0 hold_on 0 hold_switch
shold_xcell6_sb xcore.xcell6.sb hold_high hold_on 0 hold_switch
shold_xcell6_s xcore.xcell6.s 0 hold_on 0 hold_switch
shold_xcell7_sb xcore.xcell7.sb hold_high hold_on 0 hold_switch
shold_xcell7_s xcore.xcell7.s 0 hold_on 0 hold_switch
shold_xcell8_sb xcore.xcell8.sb hold_high hold_on 0 hold_switch
shold_xcell8_s xcore.xcell8.s 0 hold_on 0 hold_switch
shold_xcell9_sb xcore.xcell9.sb hold_high hold_on 0 hold_switch
shold_xcell9_s xcore.xcell9.s 0 hold_on 0 hold_switch
shold_xcell10_sb xcore.xcell10.sb hold_high hold_on 0 hold_switch
shold_xcell10_s xcore.xcell10.s 0 hold_on 0 hold_switch
shold_xcell11_sb xcore.xcell11.sb hold_high hold_on 0 hold_switch
shold_xcell11_s xcore.xcell11.s 0 hold_on 0 hold_switch
shold_xcell12_sb xcore.xcell12.sb hold_high hold_on 0 hold_switch
shold_xcell12_s xcore.xcell12.s 0 hold_on 0 hold_switch
shold_xcell13_sb xcore.xcell13.sb hold_high hold_on 0 hold_switch
shold_xcell13_s xcore.xcell13.s 0 hold_on 0 hold_switch
shold_xcell14_sb xcore.xcell14.sb hold_high hold_on 0 hold_switch
shold_xcell14_s xcore.xcell14.s 0 hold_on 0 hold_switch
shold_xcell15_sb xcore.xcell15.sb hold_high hold_on 0 hold_switch
shold_xcell15_s xcore.xcell15.s 0 hold_on 0 hold_switch
shold_xcell16_sb xcore.xcell16.sb hold_high hold_on 0 hold_switch
shold_xcell16_s xcore.xcell16.s 0 hold_on 0 hold_switch
shold_xcell17_sb xcore.xcell17.sb hold_high hold_on 0 hold_switch
shold_xcell17_s xcore.xcell17.s 0 hold_on 0 hold_switch
shold_xcell18_sb xcore.xcell18.sb hold_high hold_on 0 hold_switch
shold_xcell18_s xcore.xcell18.s 0 hold_on 0 hold_switch
shold_xcell19_sb xcore.xcell19.sb hold_high hold_on 0 hold_switch
shold_xcell19_s xcore.xcell19.s 0 hold_on 0 hold_switch
shold_xcell20_sb xcore.xcell20.sb hold_high hold_on 0 hold_switch
shold_xcell20_s xcore.xcell20.s 0 hold_on 0 hold_switch
shold_xcell21_sb xcore.xcell21.sb hold_high hold_on 0 hold_switch
shold_xcell21_s xcore.xcell21.s 0 hold_on 0 hold_switch
shold_xcell22_sb xcore.xcell22.sb hold_high hold_on 0 hold_switch
shold_xcell22_s xcore.xcell22.s 0 hold_on 0 hold_switch
shold_xcell23_sb xcore.xcell23.sb hold_high hold_on 0 hold_switch
shold_xcell23_s xcore.xcell23.s 0 hold_on 0 hold_switch
shold_xcell24_sb xcore.xcell24.sb hold_high hold_on 0 hold_switch
shold_xcell24_s xcore.xcell24.s 0 hold_on 0 hold_switch
shold_xcell25_sb xcore.xcell25.sb hold_high hold_on 0 hold_switch
shold_xcell25_s xcore.xcell25.s 0 hold_on 0 hold_switch
shold_xcell26_sb xcore.xcell26.sb hold_high hold_on 0 hold_switch
shold_xcell26_s xcore.xcell26.s 0 hold_on 0 hold_switch
shold_xcell27_sb xcore.xcell27.sb hold_high hold_on 0 hold_switch
shold_xcell27_s xcore.xcell27.s 0 hold_on 0 hold_switch
shold_xcell28_sb xcore.xcell28.sb hold_high hold_on 0 hold_switch
shold_xcell28_s xcore.xcell28.s 0 hold_on 0 hold_switch
shold_xcell29_sb xcore.xcell29.sb hold_high hold_on 0 hold_switch
shold_xcell29_s xcore.xcell29.s 0 hold_on 0 hold_switch
shold_xlsb0_sb xcore.xlsb0.sb hold_high hold_on 0 hold_switch
shold_xlsb0_s xcore.xlsb0.s 0 hold_on 0 hold_switch
shold_xlsb1_sb xcore.xlsb1.sb hold_high hold_on 0 hold_switch
shold_xlsb1_s xcore.xlsb1.s 0 hold_on 0 hold_switch
shold_xlsb2_sb xcore.xlsb2.sb hold_high hold_on 0 hold_switch
shold_xlsb2_s xcore.xlsb2.s 0 hold_on 0 hold_switch
shold_xlsb3_sb xcore.xlsb3.sb hold_high hold_on 0 hold_switch
shold_xlsb3_s xcore.xlsb3.s 0 hold_on 0 hold_switch
