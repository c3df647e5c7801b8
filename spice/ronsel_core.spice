* Ronsel core: source array, bias, 34 latch and switch cells, oscillator and loads
.subckt ronsel_core vdd vss iref clk
+ hu_d[29] hu_d[28] hu_d[27] hu_d[26] hu_d[25] hu_d[24] hu_d[23] hu_d[22] hu_d[21] hu_d[20] hu_d[19] hu_d[18] hu_d[17] hu_d[16] hu_d[15] hu_d[14] hu_d[13] hu_d[12] hu_d[11] hu_d[10] hu_d[9] hu_d[8] hu_d[7] hu_d[6] hu_d[5] hu_d[4] hu_d[3] hu_d[2] hu_d[1] hu_d[0]
+ lsb_d[3] lsb_d[2] lsb_d[1] lsb_d[0]
+ tsel[29] tsel[28] tsel[27] tsel[26] tsel[25] tsel[24] tsel[23] tsel[22] tsel[21] tsel[20] tsel[19] tsel[18] tsel[17] tsel[16] tsel[15] tsel[14] tsel[13] tsel[12] tsel[11] tsel[10] tsel[9] tsel[8] tsel[7] tsel[6] tsel[5] tsel[4] tsel[3] tsel[2] tsel[1] tsel[0]
+ osc_en osc_clk outp outn

* SOURCES AND BIAS
xbias vdd vss iref vbp vbc ronsel_bias
xarray vdd vbp vbc
+ t[29] t[28] t[27] t[26] t[25] t[24] t[23] t[22] t[21] t[20] t[19] t[18] t[17] t[16] t[15] t[14] t[13] t[12] t[11] t[10] t[9] t[8] t[7] t[6] t[5] t[4] t[3] t[2] t[1] t[0]
+ b[3] b[2] b[1] b[0]
+ ronsel_array

* tail routing from the array to the cell row, about 22 fF a tail
xtwire0 t[0] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire1 t[1] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire2 t[2] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire3 t[3] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire4 t[4] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire5 t[5] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire6 t[6] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire7 t[7] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire8 t[8] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire9 t[9] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire10 t[10] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire11 t[11] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire12 t[12] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire13 t[13] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire14 t[14] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire15 t[15] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire16 t[16] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire17 t[17] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire18 t[18] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire19 t[19] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire20 t[20] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire21 t[21] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire22 t[22] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire23 t[23] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire24 t[24] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire25 t[25] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire26 t[26] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire27 t[27] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire28 t[28] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
xtwire29 t[29] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1
* the binary tails' routes scaled with their current, so each carries a half-unit's charge per unit current
xbwire0 b[0] vss sky130_fd_pr__cap_mim_m3_1 W=1.13 L=1.13 MF=1
xbwire1 b[1] vss sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 MF=1
xbwire2 b[2] vss sky130_fd_pr__cap_mim_m3_1 W=2.26 L=2.26 MF=1
xbwire3 b[3] vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1

* LATCH CLOCK
* The latch clock stops while the oscillator runs, so that 34 switching latches cannot pull it.
xrun osc_en vss vss vdd vdd run sky130_fd_sc_hd__inv_1
xgate clk run vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_2
xtree_a gclk vss vss vdd vdd ck_a sky130_fd_sc_hd__clkbuf_8
xtree_b gclk vss vss vdd vdd ck_b sky130_fd_sc_hd__clkbuf_8
* clock wiring, about 5 fF a latch
xcwire_a ck_a vss sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5 MF=1
xcwire_b ck_b vss sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5 MF=1

* HALF-UNIT CELLS
xcell0 vdd vss ck_a hu_d[0] tsel[0] t[0] outp outn osc ronsel_latch
xcell1 vdd vss ck_a hu_d[1] tsel[1] t[1] outp outn osc ronsel_latch
xcell2 vdd vss ck_a hu_d[2] tsel[2] t[2] outp outn osc ronsel_latch
xcell3 vdd vss ck_a hu_d[3] tsel[3] t[3] outp outn osc ronsel_latch
xcell4 vdd vss ck_a hu_d[4] tsel[4] t[4] outp outn osc ronsel_latch
xcell5 vdd vss ck_a hu_d[5] tsel[5] t[5] outp outn osc ronsel_latch
xcell6 vdd vss ck_a hu_d[6] tsel[6] t[6] outp outn osc ronsel_latch
xcell7 vdd vss ck_a hu_d[7] tsel[7] t[7] outp outn osc ronsel_latch
xcell8 vdd vss ck_a hu_d[8] tsel[8] t[8] outp outn osc ronsel_latch
xcell9 vdd vss ck_a hu_d[9] tsel[9] t[9] outp outn osc ronsel_latch
xcell10 vdd vss ck_a hu_d[10] tsel[10] t[10] outp outn osc ronsel_latch
xcell11 vdd vss ck_a hu_d[11] tsel[11] t[11] outp outn osc ronsel_latch
xcell12 vdd vss ck_a hu_d[12] tsel[12] t[12] outp outn osc ronsel_latch
xcell13 vdd vss ck_a hu_d[13] tsel[13] t[13] outp outn osc ronsel_latch
xcell14 vdd vss ck_a hu_d[14] tsel[14] t[14] outp outn osc ronsel_latch
xcell15 vdd vss ck_a hu_d[15] tsel[15] t[15] outp outn osc ronsel_latch
xcell16 vdd vss ck_a hu_d[16] tsel[16] t[16] outp outn osc ronsel_latch
xcell17 vdd vss ck_b hu_d[17] tsel[17] t[17] outp outn osc ronsel_latch
xcell18 vdd vss ck_b hu_d[18] tsel[18] t[18] outp outn osc ronsel_latch
xcell19 vdd vss ck_b hu_d[19] tsel[19] t[19] outp outn osc ronsel_latch
xcell20 vdd vss ck_b hu_d[20] tsel[20] t[20] outp outn osc ronsel_latch
xcell21 vdd vss ck_b hu_d[21] tsel[21] t[21] outp outn osc ronsel_latch
xcell22 vdd vss ck_b hu_d[22] tsel[22] t[22] outp outn osc ronsel_latch
xcell23 vdd vss ck_b hu_d[23] tsel[23] t[23] outp outn osc ronsel_latch
xcell24 vdd vss ck_b hu_d[24] tsel[24] t[24] outp outn osc ronsel_latch
xcell25 vdd vss ck_b hu_d[25] tsel[25] t[25] outp outn osc ronsel_latch
xcell26 vdd vss ck_b hu_d[26] tsel[26] t[26] outp outn osc ronsel_latch
xcell27 vdd vss ck_b hu_d[27] tsel[27] t[27] outp outn osc ronsel_latch
xcell28 vdd vss ck_b hu_d[28] tsel[28] t[28] outp outn osc ronsel_latch
xcell29 vdd vss ck_b hu_d[29] tsel[29] t[29] outp outn osc ronsel_latch

* BINARY CELLS
* Their test switches are shorted out, tail to tail, so that they add no leakage to the osc bus.
* One flip-flop a cell with the switch scaled to its current, so ck_b carries 17 latches like ck_a.
xlsb0 vdd vss ck_b lsb_d[0] vss b[0] outp outn b[0] ronsel_latch_lsb1
xlsb1 vdd vss ck_b lsb_d[1] vss b[1] outp outn b[1] ronsel_latch_lsb2
xlsb2 vdd vss ck_b lsb_d[2] vss b[2] outp outn b[2] ronsel_latch_lsb4
xlsb3 vdd vss ck_b lsb_d[3] vss b[3] outp outn b[3] ronsel_latch

* TEST PATH
xosc vdd vss osc osc_en osc_clk ronsel_osc

* OUTPUT
xload outp outn vss ronsel_load
* output wiring along the cell row, about 40 fF a side
xcwire_p outp vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 MF=1
xcwire_n outn vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 MF=1
.ends ronsel_core
