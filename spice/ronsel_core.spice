* Ronsel core: source array, bias, 34 latch and switch cells, oscillator and loads
.subckt ronsel_core vdd vss iref clk
+ hu_d[29] hu_d[28] hu_d[27] hu_d[26] hu_d[25] hu_d[24] hu_d[23] hu_d[22] hu_d[21] hu_d[20] hu_d[19] hu_d[18] hu_d[17] hu_d[16] hu_d[15] hu_d[14] hu_d[13] hu_d[12] hu_d[11] hu_d[10] hu_d[9] hu_d[8] hu_d[7] hu_d[6] hu_d[5] hu_d[4] hu_d[3] hu_d[2] hu_d[1] hu_d[0]
+ lsb_d[3] lsb_d[2] lsb_d[1] lsb_d[0]
+ tsel[29] tsel[28] tsel[27] tsel[26] tsel[25] tsel[24] tsel[23] tsel[22] tsel[21] tsel[20] tsel[19] tsel[18] tsel[17] tsel[16] tsel[15] tsel[14] tsel[13] tsel[12] tsel[11] tsel[10] tsel[9] tsel[8] tsel[7] tsel[6] tsel[5] tsel[4] tsel[3] tsel[2] tsel[1] tsel[0]
+ osc_en sleep osc_clk outp outn

* SOURCES AND BIAS
xbias vdd vss iref_bias vbp vbc ronsel_bias
xarray vdd vbp vbc
+ t[29] t[28] t[27] t[26] t[25] t[24] t[23] t[22] t[21] t[20] t[19] t[18] t[17] t[16] t[15] t[14] t[13] t[12] t[11] t[10] t[9] t[8] t[7] t[6] t[5] t[4] t[3] t[2] t[1] t[0]
+ b[3] b[2] b[1] b[0]
+ ronsel_array

* TAIL ROUTES
* The cells stand in two rows of 17 at a 24 um pitch, centred under the array: the near row holds
* cells 17 to 29 with the binary cells at its four middle columns, the far row cells 0 to 16, so each
* clock tree has a row. Each tail leaves its cascode lane at the array's edge on 0.4 um metal3 at a
* 2.4 um pitch, 0.091 fF/um as Magic extracts it, to its own column, and a far-row tail drops a
* further 37 um past the near row. The route length is given beside each estimate.
xtwire0 t[0] vss sky130_fd_pr__cap_mim_m3_1 W=2.87 L=2.87 MF=1 $ 205 um
xtwire1 t[1] vss sky130_fd_pr__cap_mim_m3_1 W=2.35 L=2.35 MF=1 $ 141 um
xtwire2 t[2] vss sky130_fd_pr__cap_mim_m3_1 W=1.70 L=1.70 MF=1 $ 78 um
xtwire3 t[3] vss sky130_fd_pr__cap_mim_m3_1 W=1.48 L=1.48 MF=1 $ 60 um
xtwire4 t[4] vss sky130_fd_pr__cap_mim_m3_1 W=2.19 L=2.19 MF=1 $ 124 um
xtwire5 t[5] vss sky130_fd_pr__cap_mim_m3_1 W=2.74 L=2.74 MF=1 $ 187 um
xtwire6 t[6] vss sky130_fd_pr__cap_mim_m3_1 W=2.69 L=2.69 MF=1 $ 182 um
xtwire7 t[7] vss sky130_fd_pr__cap_mim_m3_1 W=2.14 L=2.14 MF=1 $ 118 um
xtwire8 t[8] vss sky130_fd_pr__cap_mim_m3_1 W=1.40 L=1.40 MF=1 $ 55 um
xtwire9 t[9] vss sky130_fd_pr__cap_mim_m3_1 W=1.76 L=1.76 MF=1 $ 83 um
xtwire10 t[10] vss sky130_fd_pr__cap_mim_m3_1 W=2.40 L=2.40 MF=1 $ 146 um
xtwire11 t[11] vss sky130_fd_pr__cap_mim_m3_1 W=2.91 L=2.91 MF=1 $ 210 um
xtwire12 t[12] vss sky130_fd_pr__cap_mim_m3_1 W=2.51 L=2.51 MF=1 $ 159 um
xtwire13 t[13] vss sky130_fd_pr__cap_mim_m3_1 W=1.91 L=1.91 MF=1 $ 96 um
xtwire14 t[14] vss sky130_fd_pr__cap_mim_m3_1 W=1.21 L=1.21 MF=1 $ 42 um
xtwire15 t[15] vss sky130_fd_pr__cap_mim_m3_1 W=2.01 L=2.01 MF=1 $ 106 um
xtwire16 t[16] vss sky130_fd_pr__cap_mim_m3_1 W=2.59 L=2.59 MF=1 $ 169 um
xtwire17 t[17] vss sky130_fd_pr__cap_mim_m3_1 W=2.19 L=2.19 MF=1 $ 124 um
xtwire18 t[18] vss sky130_fd_pr__cap_mim_m3_1 W=2.61 L=2.61 MF=1 $ 172 um
xtwire19 t[19] vss sky130_fd_pr__cap_mim_m3_1 W=2.27 L=2.27 MF=1 $ 132 um
xtwire20 t[20] vss sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 MF=1 $ 92 um
xtwire21 t[21] vss sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 MF=1 $ 53 um
xtwire22 t[22] vss sky130_fd_pr__cap_mim_m3_1 W=1.76 L=1.76 MF=1 $ 83 um
xtwire23 t[23] vss sky130_fd_pr__cap_mim_m3_1 W=2.40 L=2.40 MF=1 $ 146 um
xtwire24 t[24] vss sky130_fd_pr__cap_mim_m3_1 W=2.42 L=2.42 MF=1 $ 149 um
xtwire25 t[25] vss sky130_fd_pr__cap_mim_m3_1 W=2.05 L=2.05 MF=1 $ 109 um
xtwire26 t[26] vss sky130_fd_pr__cap_mim_m3_1 W=1.60 L=1.60 MF=1 $ 70 um
xtwire27 t[27] vss sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1 $ 66 um
xtwire28 t[28] vss sky130_fd_pr__cap_mim_m3_1 W=2.01 L=2.01 MF=1 $ 105 um
xtwire29 t[29] vss sky130_fd_pr__cap_mim_m3_1 W=2.59 L=2.59 MF=1 $ 169 um
xbwire0 b[0] vss sky130_fd_pr__cap_mim_m3_1 W=0.37 L=0.37 MF=1 $ 6 um
xbwire1 b[1] vss sky130_fd_pr__cap_mim_m3_1 W=0.49 L=0.49 MF=1 $ 9 um
xbwire2 b[2] vss sky130_fd_pr__cap_mim_m3_1 W=0.89 L=0.89 MF=1 $ 25 um
xbwire3 b[3] vss sky130_fd_pr__cap_mim_m3_1 W=1.18 L=1.18 MF=1 $ 41 um

* LATCH CLOCK
* The latch clock stops while the oscillator runs, so that 34 switching latches cannot pull it, and in
* sleep. The enable's OR gate stands at the end of the subcircuit with the other sleep parts.
xrun stop vss vss vdd vdd run sky130_fd_sc_hd__inv_1
xgate clk run vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_2
xtree_a gclk vss vss vdd vdd ck_a sky130_fd_sc_hd__clkbuf_8
xtree_b gclk vss vss vdd vdd ck_b sky130_fd_sc_hd__clkbuf_8
* Each cell carries its own piece of the row's clock track, so only the link from a tree to its row is
* estimated, about 50 um of metal2 (5 fF).
xcwire_a ck_a vss sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 MF=1
xcwire_b ck_b vss sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 MF=1

* CURRENT SENSES
* 0 V sources between each tail and its cell, and between the cells' test switches and the
* oscillator, so that benches read cell and bus currents by name: the extracted cells renumber
* their devices.
vt0 t[0] tc[0] 0
vt1 t[1] tc[1] 0
vt2 t[2] tc[2] 0
vt3 t[3] tc[3] 0
vt4 t[4] tc[4] 0
vt5 t[5] tc[5] 0
vt6 t[6] tc[6] 0
vt7 t[7] tc[7] 0
vt8 t[8] tc[8] 0
vt9 t[9] tc[9] 0
vt10 t[10] tc[10] 0
vt11 t[11] tc[11] 0
vt12 t[12] tc[12] 0
vt13 t[13] tc[13] 0
vt14 t[14] tc[14] 0
vt15 t[15] tc[15] 0
vt16 t[16] tc[16] 0
vt17 t[17] tc[17] 0
vt18 t[18] tc[18] 0
vt19 t[19] tc[19] 0
vt20 t[20] tc[20] 0
vt21 t[21] tc[21] 0
vt22 t[22] tc[22] 0
vt23 t[23] tc[23] 0
vt24 t[24] tc[24] 0
vt25 t[25] tc[25] 0
vt26 t[26] tc[26] 0
vt27 t[27] tc[27] 0
vt28 t[28] tc[28] 0
vt29 t[29] tc[29] 0
vb0 b[0] bc[0] 0
vb1 b[1] bc[1] 0
vb2 b[2] bc[2] 0
vb3 b[3] bc[3] 0
vbus osc osc_ring 0

* HALF-UNIT CELLS
xcell0 vdd vss ck_a hu_d[0] tsel[0] tc[0] outp outn osc ronsel_latch
xcell1 vdd vss ck_a hu_d[1] tsel[1] tc[1] outp outn osc ronsel_latch
xcell2 vdd vss ck_a hu_d[2] tsel[2] tc[2] outp outn osc ronsel_latch
xcell3 vdd vss ck_a hu_d[3] tsel[3] tc[3] outp outn osc ronsel_latch
xcell4 vdd vss ck_a hu_d[4] tsel[4] tc[4] outp outn osc ronsel_latch
xcell5 vdd vss ck_a hu_d[5] tsel[5] tc[5] outp outn osc ronsel_latch
xcell6 vdd vss ck_a hu_d[6] tsel[6] tc[6] outp outn osc ronsel_latch
xcell7 vdd vss ck_a hu_d[7] tsel[7] tc[7] outp outn osc ronsel_latch
xcell8 vdd vss ck_a hu_d[8] tsel[8] tc[8] outp outn osc ronsel_latch
xcell9 vdd vss ck_a hu_d[9] tsel[9] tc[9] outp outn osc ronsel_latch
xcell10 vdd vss ck_a hu_d[10] tsel[10] tc[10] outp outn osc ronsel_latch
xcell11 vdd vss ck_a hu_d[11] tsel[11] tc[11] outp outn osc ronsel_latch
xcell12 vdd vss ck_a hu_d[12] tsel[12] tc[12] outp outn osc ronsel_latch
xcell13 vdd vss ck_a hu_d[13] tsel[13] tc[13] outp outn osc ronsel_latch
xcell14 vdd vss ck_a hu_d[14] tsel[14] tc[14] outp outn osc ronsel_latch
xcell15 vdd vss ck_a hu_d[15] tsel[15] tc[15] outp outn osc ronsel_latch
xcell16 vdd vss ck_a hu_d[16] tsel[16] tc[16] outp outn osc ronsel_latch
xcell17 vdd vss ck_b hu_d[17] tsel[17] tc[17] outp outn osc ronsel_latch
xcell18 vdd vss ck_b hu_d[18] tsel[18] tc[18] outp outn osc ronsel_latch
xcell19 vdd vss ck_b hu_d[19] tsel[19] tc[19] outp outn osc ronsel_latch
xcell20 vdd vss ck_b hu_d[20] tsel[20] tc[20] outp outn osc ronsel_latch
xcell21 vdd vss ck_b hu_d[21] tsel[21] tc[21] outp outn osc ronsel_latch
xcell22 vdd vss ck_b hu_d[22] tsel[22] tc[22] outp outn osc ronsel_latch
xcell23 vdd vss ck_b hu_d[23] tsel[23] tc[23] outp outn osc ronsel_latch
xcell24 vdd vss ck_b hu_d[24] tsel[24] tc[24] outp outn osc ronsel_latch
xcell25 vdd vss ck_b hu_d[25] tsel[25] tc[25] outp outn osc ronsel_latch
xcell26 vdd vss ck_b hu_d[26] tsel[26] tc[26] outp outn osc ronsel_latch
xcell27 vdd vss ck_b hu_d[27] tsel[27] tc[27] outp outn osc ronsel_latch
xcell28 vdd vss ck_b hu_d[28] tsel[28] tc[28] outp outn osc ronsel_latch
xcell29 vdd vss ck_b hu_d[29] tsel[29] tc[29] outp outn osc ronsel_latch

* BINARY CELLS
* Their test switches are shorted out, tail to tail, so that they add no leakage to the osc bus.
* One flip-flop a cell with the switch scaled to its current, so ck_b carries 17 latches like ck_a.
xlsb0 vdd vss ck_b lsb_d[0] vss bc[0] outp outn bc[0] ronsel_latch_lsb1
xlsb1 vdd vss ck_b lsb_d[1] vss bc[1] outp outn bc[1] ronsel_latch_lsb2
xlsb2 vdd vss ck_b lsb_d[2] vss bc[2] outp outn bc[2] ronsel_latch_lsb4
xlsb3 vdd vss ck_b lsb_d[3] vss bc[3] outp outn bc[3] ronsel_latch

* TEST PATH
xosc vdd vss osc_ring osc_en osc_clk ronsel_osc

* OUTPUT
xload outp outn vss ronsel_load
* The cells carry the output buses along each row, so only the link between the two rows and the
* loads is estimated, about 100 um of metal3 (9 fF a side).
xcwire_p outp vss sky130_fd_pr__cap_mim_m3_1 W=1.95 L=1.95 MF=1
xcwire_n outn vss sky130_fd_pr__cap_mim_m3_1 W=1.95 L=1.95 MF=1

* SLEEP
* These parts come last, after every device that draws mismatch, so that seeded decks keep their draws.
xstop osc_en sleep vss vss vdd vdd stop sky130_fd_sc_hd__or2_1
xawake sleep vss vss vdd vdd awake sky130_fd_sc_hd__inv_1
xsleep vdd vss awake iref iref_bias vbp vbc ronsel_bias_sleep
.ends ronsel_core

* BIAS SLEEP SWITCHES
* Awake (awake high) the reference flows through mref and both pull-ups are off. In sleep vbp and vbc
* go to vdd, which turns off every atom, copy and cascode, and mref opens the iref path.
.subckt ronsel_bias_sleep vdd vss awake iref iref_bias vbp vbc
* L = 1 holds the off leakage into the reference diode to picoamperes at ff_hot, against 31.37 uA.
* The pull-up only has to charge vbp's few picofarads once, on the way into sleep.
xmvbp vbp awake vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the same size for vbc, whose diode stack carries about 16 uA
xmvbc vbc awake vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Its gate area adds to vbp's capacitance while it conducts, which slowed the bias's power-up by
* 0.36 ns per um of width at L = 0.5, so it is kept short and narrow. It must still drop little at
* ss_cold, where the pin sits near 0.24 V, so that the reference sink keeps its headroom.
xmref iref_bias awake iref vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ronsel_bias_sleep
