v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vdd}
C {ipin.sym} -400 -260 0 0 {name=p1 lab=vbp}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=vbc}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=t[29:0]}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=b[3:0]}
T {HALF-UNITS} 0 -380 0 0 0.4 0.4 {}
T {Eight atoms into each tail. Vectored instances keep every atom its own mismatch draw} 0 -340 0 0 0.25 0.25 {}
C {ronsel_atom.sym} 100 -150 0 0 {name=XH0[7:0]}
N 100 -220 100 -240 {lab=vdd}
C {lab_pin.sym} 100 -240 3 0 {name=l1 sig_type=std_logic lab=vdd}
N 40 -170 20 -170 {lab=vbp}
C {lab_pin.sym} 20 -170 0 0 {name=l2 sig_type=std_logic lab=vbp}
N 40 -130 20 -130 {lab=vbc}
C {lab_pin.sym} 20 -130 0 0 {name=l3 sig_type=std_logic lab=vbc}
N 100 -80 100 -60 {lab=t[0]}
C {lab_pin.sym} 100 -60 1 0 {name=l4 sig_type=std_logic lab=t[0]}
C {ronsel_atom.sym} 360 -150 0 0 {name=XH1[7:0]}
N 360 -220 360 -240 {lab=vdd}
C {lab_pin.sym} 360 -240 3 0 {name=l5 sig_type=std_logic lab=vdd}
N 300 -170 280 -170 {lab=vbp}
C {lab_pin.sym} 280 -170 0 0 {name=l6 sig_type=std_logic lab=vbp}
N 300 -130 280 -130 {lab=vbc}
C {lab_pin.sym} 280 -130 0 0 {name=l7 sig_type=std_logic lab=vbc}
N 360 -80 360 -60 {lab=t[1]}
C {lab_pin.sym} 360 -60 1 0 {name=l8 sig_type=std_logic lab=t[1]}
C {ronsel_atom.sym} 620 -150 0 0 {name=XH2[7:0]}
N 620 -220 620 -240 {lab=vdd}
C {lab_pin.sym} 620 -240 3 0 {name=l9 sig_type=std_logic lab=vdd}
N 560 -170 540 -170 {lab=vbp}
C {lab_pin.sym} 540 -170 0 0 {name=l10 sig_type=std_logic lab=vbp}
N 560 -130 540 -130 {lab=vbc}
C {lab_pin.sym} 540 -130 0 0 {name=l11 sig_type=std_logic lab=vbc}
N 620 -80 620 -60 {lab=t[2]}
C {lab_pin.sym} 620 -60 1 0 {name=l12 sig_type=std_logic lab=t[2]}
C {ronsel_atom.sym} 880 -150 0 0 {name=XH3[7:0]}
N 880 -220 880 -240 {lab=vdd}
C {lab_pin.sym} 880 -240 3 0 {name=l13 sig_type=std_logic lab=vdd}
N 820 -170 800 -170 {lab=vbp}
C {lab_pin.sym} 800 -170 0 0 {name=l14 sig_type=std_logic lab=vbp}
N 820 -130 800 -130 {lab=vbc}
C {lab_pin.sym} 800 -130 0 0 {name=l15 sig_type=std_logic lab=vbc}
N 880 -80 880 -60 {lab=t[3]}
C {lab_pin.sym} 880 -60 1 0 {name=l16 sig_type=std_logic lab=t[3]}
C {ronsel_atom.sym} 1140 -150 0 0 {name=XH4[7:0]}
N 1140 -220 1140 -240 {lab=vdd}
C {lab_pin.sym} 1140 -240 3 0 {name=l17 sig_type=std_logic lab=vdd}
N 1080 -170 1060 -170 {lab=vbp}
C {lab_pin.sym} 1060 -170 0 0 {name=l18 sig_type=std_logic lab=vbp}
N 1080 -130 1060 -130 {lab=vbc}
C {lab_pin.sym} 1060 -130 0 0 {name=l19 sig_type=std_logic lab=vbc}
N 1140 -80 1140 -60 {lab=t[4]}
C {lab_pin.sym} 1140 -60 1 0 {name=l20 sig_type=std_logic lab=t[4]}
C {ronsel_atom.sym} 1400 -150 0 0 {name=XH5[7:0]}
N 1400 -220 1400 -240 {lab=vdd}
C {lab_pin.sym} 1400 -240 3 0 {name=l21 sig_type=std_logic lab=vdd}
N 1340 -170 1320 -170 {lab=vbp}
C {lab_pin.sym} 1320 -170 0 0 {name=l22 sig_type=std_logic lab=vbp}
N 1340 -130 1320 -130 {lab=vbc}
C {lab_pin.sym} 1320 -130 0 0 {name=l23 sig_type=std_logic lab=vbc}
N 1400 -80 1400 -60 {lab=t[5]}
C {lab_pin.sym} 1400 -60 1 0 {name=l24 sig_type=std_logic lab=t[5]}
C {ronsel_atom.sym} 100 110 0 0 {name=XH6[7:0]}
N 100 40 100 20 {lab=vdd}
C {lab_pin.sym} 100 20 3 0 {name=l25 sig_type=std_logic lab=vdd}
N 40 90 20 90 {lab=vbp}
C {lab_pin.sym} 20 90 0 0 {name=l26 sig_type=std_logic lab=vbp}
N 40 130 20 130 {lab=vbc}
C {lab_pin.sym} 20 130 0 0 {name=l27 sig_type=std_logic lab=vbc}
N 100 180 100 200 {lab=t[6]}
C {lab_pin.sym} 100 200 1 0 {name=l28 sig_type=std_logic lab=t[6]}
C {ronsel_atom.sym} 360 110 0 0 {name=XH7[7:0]}
N 360 40 360 20 {lab=vdd}
C {lab_pin.sym} 360 20 3 0 {name=l29 sig_type=std_logic lab=vdd}
N 300 90 280 90 {lab=vbp}
C {lab_pin.sym} 280 90 0 0 {name=l30 sig_type=std_logic lab=vbp}
N 300 130 280 130 {lab=vbc}
C {lab_pin.sym} 280 130 0 0 {name=l31 sig_type=std_logic lab=vbc}
N 360 180 360 200 {lab=t[7]}
C {lab_pin.sym} 360 200 1 0 {name=l32 sig_type=std_logic lab=t[7]}
C {ronsel_atom.sym} 620 110 0 0 {name=XH8[7:0]}
N 620 40 620 20 {lab=vdd}
C {lab_pin.sym} 620 20 3 0 {name=l33 sig_type=std_logic lab=vdd}
N 560 90 540 90 {lab=vbp}
C {lab_pin.sym} 540 90 0 0 {name=l34 sig_type=std_logic lab=vbp}
N 560 130 540 130 {lab=vbc}
C {lab_pin.sym} 540 130 0 0 {name=l35 sig_type=std_logic lab=vbc}
N 620 180 620 200 {lab=t[8]}
C {lab_pin.sym} 620 200 1 0 {name=l36 sig_type=std_logic lab=t[8]}
C {ronsel_atom.sym} 880 110 0 0 {name=XH9[7:0]}
N 880 40 880 20 {lab=vdd}
C {lab_pin.sym} 880 20 3 0 {name=l37 sig_type=std_logic lab=vdd}
N 820 90 800 90 {lab=vbp}
C {lab_pin.sym} 800 90 0 0 {name=l38 sig_type=std_logic lab=vbp}
N 820 130 800 130 {lab=vbc}
C {lab_pin.sym} 800 130 0 0 {name=l39 sig_type=std_logic lab=vbc}
N 880 180 880 200 {lab=t[9]}
C {lab_pin.sym} 880 200 1 0 {name=l40 sig_type=std_logic lab=t[9]}
C {ronsel_atom.sym} 1140 110 0 0 {name=XH10[7:0]}
N 1140 40 1140 20 {lab=vdd}
C {lab_pin.sym} 1140 20 3 0 {name=l41 sig_type=std_logic lab=vdd}
N 1080 90 1060 90 {lab=vbp}
C {lab_pin.sym} 1060 90 0 0 {name=l42 sig_type=std_logic lab=vbp}
N 1080 130 1060 130 {lab=vbc}
C {lab_pin.sym} 1060 130 0 0 {name=l43 sig_type=std_logic lab=vbc}
N 1140 180 1140 200 {lab=t[10]}
C {lab_pin.sym} 1140 200 1 0 {name=l44 sig_type=std_logic lab=t[10]}
C {ronsel_atom.sym} 1400 110 0 0 {name=XH11[7:0]}
N 1400 40 1400 20 {lab=vdd}
C {lab_pin.sym} 1400 20 3 0 {name=l45 sig_type=std_logic lab=vdd}
N 1340 90 1320 90 {lab=vbp}
C {lab_pin.sym} 1320 90 0 0 {name=l46 sig_type=std_logic lab=vbp}
N 1340 130 1320 130 {lab=vbc}
C {lab_pin.sym} 1320 130 0 0 {name=l47 sig_type=std_logic lab=vbc}
N 1400 180 1400 200 {lab=t[11]}
C {lab_pin.sym} 1400 200 1 0 {name=l48 sig_type=std_logic lab=t[11]}
C {ronsel_atom.sym} 100 370 0 0 {name=XH12[7:0]}
N 100 300 100 280 {lab=vdd}
C {lab_pin.sym} 100 280 3 0 {name=l49 sig_type=std_logic lab=vdd}
N 40 350 20 350 {lab=vbp}
C {lab_pin.sym} 20 350 0 0 {name=l50 sig_type=std_logic lab=vbp}
N 40 390 20 390 {lab=vbc}
C {lab_pin.sym} 20 390 0 0 {name=l51 sig_type=std_logic lab=vbc}
N 100 440 100 460 {lab=t[12]}
C {lab_pin.sym} 100 460 1 0 {name=l52 sig_type=std_logic lab=t[12]}
C {ronsel_atom.sym} 360 370 0 0 {name=XH13[7:0]}
N 360 300 360 280 {lab=vdd}
C {lab_pin.sym} 360 280 3 0 {name=l53 sig_type=std_logic lab=vdd}
N 300 350 280 350 {lab=vbp}
C {lab_pin.sym} 280 350 0 0 {name=l54 sig_type=std_logic lab=vbp}
N 300 390 280 390 {lab=vbc}
C {lab_pin.sym} 280 390 0 0 {name=l55 sig_type=std_logic lab=vbc}
N 360 440 360 460 {lab=t[13]}
C {lab_pin.sym} 360 460 1 0 {name=l56 sig_type=std_logic lab=t[13]}
C {ronsel_atom.sym} 620 370 0 0 {name=XH14[7:0]}
N 620 300 620 280 {lab=vdd}
C {lab_pin.sym} 620 280 3 0 {name=l57 sig_type=std_logic lab=vdd}
N 560 350 540 350 {lab=vbp}
C {lab_pin.sym} 540 350 0 0 {name=l58 sig_type=std_logic lab=vbp}
N 560 390 540 390 {lab=vbc}
C {lab_pin.sym} 540 390 0 0 {name=l59 sig_type=std_logic lab=vbc}
N 620 440 620 460 {lab=t[14]}
C {lab_pin.sym} 620 460 1 0 {name=l60 sig_type=std_logic lab=t[14]}
C {ronsel_atom.sym} 880 370 0 0 {name=XH15[7:0]}
N 880 300 880 280 {lab=vdd}
C {lab_pin.sym} 880 280 3 0 {name=l61 sig_type=std_logic lab=vdd}
N 820 350 800 350 {lab=vbp}
C {lab_pin.sym} 800 350 0 0 {name=l62 sig_type=std_logic lab=vbp}
N 820 390 800 390 {lab=vbc}
C {lab_pin.sym} 800 390 0 0 {name=l63 sig_type=std_logic lab=vbc}
N 880 440 880 460 {lab=t[15]}
C {lab_pin.sym} 880 460 1 0 {name=l64 sig_type=std_logic lab=t[15]}
C {ronsel_atom.sym} 1140 370 0 0 {name=XH16[7:0]}
N 1140 300 1140 280 {lab=vdd}
C {lab_pin.sym} 1140 280 3 0 {name=l65 sig_type=std_logic lab=vdd}
N 1080 350 1060 350 {lab=vbp}
C {lab_pin.sym} 1060 350 0 0 {name=l66 sig_type=std_logic lab=vbp}
N 1080 390 1060 390 {lab=vbc}
C {lab_pin.sym} 1060 390 0 0 {name=l67 sig_type=std_logic lab=vbc}
N 1140 440 1140 460 {lab=t[16]}
C {lab_pin.sym} 1140 460 1 0 {name=l68 sig_type=std_logic lab=t[16]}
C {ronsel_atom.sym} 1400 370 0 0 {name=XH17[7:0]}
N 1400 300 1400 280 {lab=vdd}
C {lab_pin.sym} 1400 280 3 0 {name=l69 sig_type=std_logic lab=vdd}
N 1340 350 1320 350 {lab=vbp}
C {lab_pin.sym} 1320 350 0 0 {name=l70 sig_type=std_logic lab=vbp}
N 1340 390 1320 390 {lab=vbc}
C {lab_pin.sym} 1320 390 0 0 {name=l71 sig_type=std_logic lab=vbc}
N 1400 440 1400 460 {lab=t[17]}
C {lab_pin.sym} 1400 460 1 0 {name=l72 sig_type=std_logic lab=t[17]}
C {ronsel_atom.sym} 100 630 0 0 {name=XH18[7:0]}
N 100 560 100 540 {lab=vdd}
C {lab_pin.sym} 100 540 3 0 {name=l73 sig_type=std_logic lab=vdd}
N 40 610 20 610 {lab=vbp}
C {lab_pin.sym} 20 610 0 0 {name=l74 sig_type=std_logic lab=vbp}
N 40 650 20 650 {lab=vbc}
C {lab_pin.sym} 20 650 0 0 {name=l75 sig_type=std_logic lab=vbc}
N 100 700 100 720 {lab=t[18]}
C {lab_pin.sym} 100 720 1 0 {name=l76 sig_type=std_logic lab=t[18]}
C {ronsel_atom.sym} 360 630 0 0 {name=XH19[7:0]}
N 360 560 360 540 {lab=vdd}
C {lab_pin.sym} 360 540 3 0 {name=l77 sig_type=std_logic lab=vdd}
N 300 610 280 610 {lab=vbp}
C {lab_pin.sym} 280 610 0 0 {name=l78 sig_type=std_logic lab=vbp}
N 300 650 280 650 {lab=vbc}
C {lab_pin.sym} 280 650 0 0 {name=l79 sig_type=std_logic lab=vbc}
N 360 700 360 720 {lab=t[19]}
C {lab_pin.sym} 360 720 1 0 {name=l80 sig_type=std_logic lab=t[19]}
C {ronsel_atom.sym} 620 630 0 0 {name=XH20[7:0]}
N 620 560 620 540 {lab=vdd}
C {lab_pin.sym} 620 540 3 0 {name=l81 sig_type=std_logic lab=vdd}
N 560 610 540 610 {lab=vbp}
C {lab_pin.sym} 540 610 0 0 {name=l82 sig_type=std_logic lab=vbp}
N 560 650 540 650 {lab=vbc}
C {lab_pin.sym} 540 650 0 0 {name=l83 sig_type=std_logic lab=vbc}
N 620 700 620 720 {lab=t[20]}
C {lab_pin.sym} 620 720 1 0 {name=l84 sig_type=std_logic lab=t[20]}
C {ronsel_atom.sym} 880 630 0 0 {name=XH21[7:0]}
N 880 560 880 540 {lab=vdd}
C {lab_pin.sym} 880 540 3 0 {name=l85 sig_type=std_logic lab=vdd}
N 820 610 800 610 {lab=vbp}
C {lab_pin.sym} 800 610 0 0 {name=l86 sig_type=std_logic lab=vbp}
N 820 650 800 650 {lab=vbc}
C {lab_pin.sym} 800 650 0 0 {name=l87 sig_type=std_logic lab=vbc}
N 880 700 880 720 {lab=t[21]}
C {lab_pin.sym} 880 720 1 0 {name=l88 sig_type=std_logic lab=t[21]}
C {ronsel_atom.sym} 1140 630 0 0 {name=XH22[7:0]}
N 1140 560 1140 540 {lab=vdd}
C {lab_pin.sym} 1140 540 3 0 {name=l89 sig_type=std_logic lab=vdd}
N 1080 610 1060 610 {lab=vbp}
C {lab_pin.sym} 1060 610 0 0 {name=l90 sig_type=std_logic lab=vbp}
N 1080 650 1060 650 {lab=vbc}
C {lab_pin.sym} 1060 650 0 0 {name=l91 sig_type=std_logic lab=vbc}
N 1140 700 1140 720 {lab=t[22]}
C {lab_pin.sym} 1140 720 1 0 {name=l92 sig_type=std_logic lab=t[22]}
C {ronsel_atom.sym} 1400 630 0 0 {name=XH23[7:0]}
N 1400 560 1400 540 {lab=vdd}
C {lab_pin.sym} 1400 540 3 0 {name=l93 sig_type=std_logic lab=vdd}
N 1340 610 1320 610 {lab=vbp}
C {lab_pin.sym} 1320 610 0 0 {name=l94 sig_type=std_logic lab=vbp}
N 1340 650 1320 650 {lab=vbc}
C {lab_pin.sym} 1320 650 0 0 {name=l95 sig_type=std_logic lab=vbc}
N 1400 700 1400 720 {lab=t[23]}
C {lab_pin.sym} 1400 720 1 0 {name=l96 sig_type=std_logic lab=t[23]}
C {ronsel_atom.sym} 100 890 0 0 {name=XH24[7:0]}
N 100 820 100 800 {lab=vdd}
C {lab_pin.sym} 100 800 3 0 {name=l97 sig_type=std_logic lab=vdd}
N 40 870 20 870 {lab=vbp}
C {lab_pin.sym} 20 870 0 0 {name=l98 sig_type=std_logic lab=vbp}
N 40 910 20 910 {lab=vbc}
C {lab_pin.sym} 20 910 0 0 {name=l99 sig_type=std_logic lab=vbc}
N 100 960 100 980 {lab=t[24]}
C {lab_pin.sym} 100 980 1 0 {name=l100 sig_type=std_logic lab=t[24]}
C {ronsel_atom.sym} 360 890 0 0 {name=XH25[7:0]}
N 360 820 360 800 {lab=vdd}
C {lab_pin.sym} 360 800 3 0 {name=l101 sig_type=std_logic lab=vdd}
N 300 870 280 870 {lab=vbp}
C {lab_pin.sym} 280 870 0 0 {name=l102 sig_type=std_logic lab=vbp}
N 300 910 280 910 {lab=vbc}
C {lab_pin.sym} 280 910 0 0 {name=l103 sig_type=std_logic lab=vbc}
N 360 960 360 980 {lab=t[25]}
C {lab_pin.sym} 360 980 1 0 {name=l104 sig_type=std_logic lab=t[25]}
C {ronsel_atom.sym} 620 890 0 0 {name=XH26[7:0]}
N 620 820 620 800 {lab=vdd}
C {lab_pin.sym} 620 800 3 0 {name=l105 sig_type=std_logic lab=vdd}
N 560 870 540 870 {lab=vbp}
C {lab_pin.sym} 540 870 0 0 {name=l106 sig_type=std_logic lab=vbp}
N 560 910 540 910 {lab=vbc}
C {lab_pin.sym} 540 910 0 0 {name=l107 sig_type=std_logic lab=vbc}
N 620 960 620 980 {lab=t[26]}
C {lab_pin.sym} 620 980 1 0 {name=l108 sig_type=std_logic lab=t[26]}
C {ronsel_atom.sym} 880 890 0 0 {name=XH27[7:0]}
N 880 820 880 800 {lab=vdd}
C {lab_pin.sym} 880 800 3 0 {name=l109 sig_type=std_logic lab=vdd}
N 820 870 800 870 {lab=vbp}
C {lab_pin.sym} 800 870 0 0 {name=l110 sig_type=std_logic lab=vbp}
N 820 910 800 910 {lab=vbc}
C {lab_pin.sym} 800 910 0 0 {name=l111 sig_type=std_logic lab=vbc}
N 880 960 880 980 {lab=t[27]}
C {lab_pin.sym} 880 980 1 0 {name=l112 sig_type=std_logic lab=t[27]}
C {ronsel_atom.sym} 1140 890 0 0 {name=XH28[7:0]}
N 1140 820 1140 800 {lab=vdd}
C {lab_pin.sym} 1140 800 3 0 {name=l113 sig_type=std_logic lab=vdd}
N 1080 870 1060 870 {lab=vbp}
C {lab_pin.sym} 1060 870 0 0 {name=l114 sig_type=std_logic lab=vbp}
N 1080 910 1060 910 {lab=vbc}
C {lab_pin.sym} 1060 910 0 0 {name=l115 sig_type=std_logic lab=vbc}
N 1140 960 1140 980 {lab=t[28]}
C {lab_pin.sym} 1140 980 1 0 {name=l116 sig_type=std_logic lab=t[28]}
C {ronsel_atom.sym} 1400 890 0 0 {name=XH29[7:0]}
N 1400 820 1400 800 {lab=vdd}
C {lab_pin.sym} 1400 800 3 0 {name=l117 sig_type=std_logic lab=vdd}
N 1340 870 1320 870 {lab=vbp}
C {lab_pin.sym} 1320 870 0 0 {name=l118 sig_type=std_logic lab=vbp}
N 1340 910 1320 910 {lab=vbc}
C {lab_pin.sym} 1320 910 0 0 {name=l119 sig_type=std_logic lab=vbc}
N 1400 960 1400 980 {lab=t[29]}
C {lab_pin.sym} 1400 980 1 0 {name=l120 sig_type=std_logic lab=t[29]}
T {BINARY CELLS} 0 1220 0 0 0.4 0.4 {}
T {1, 2, 4 and 8 atoms. Unsorted, so their error sets the 4% atom target} 0 1260 0 0 0.25 0.25 {}
C {ronsel_atom.sym} 100 1400 0 0 {name=XB0}
N 100 1330 100 1310 {lab=vdd}
C {lab_pin.sym} 100 1310 3 0 {name=l121 sig_type=std_logic lab=vdd}
N 40 1380 20 1380 {lab=vbp}
C {lab_pin.sym} 20 1380 0 0 {name=l122 sig_type=std_logic lab=vbp}
N 40 1420 20 1420 {lab=vbc}
C {lab_pin.sym} 20 1420 0 0 {name=l123 sig_type=std_logic lab=vbc}
N 100 1470 100 1490 {lab=b[0]}
C {lab_pin.sym} 100 1490 1 0 {name=l124 sig_type=std_logic lab=b[0]}
C {ronsel_atom.sym} 360 1400 0 0 {name=XB1[1:0]}
N 360 1330 360 1310 {lab=vdd}
C {lab_pin.sym} 360 1310 3 0 {name=l125 sig_type=std_logic lab=vdd}
N 300 1380 280 1380 {lab=vbp}
C {lab_pin.sym} 280 1380 0 0 {name=l126 sig_type=std_logic lab=vbp}
N 300 1420 280 1420 {lab=vbc}
C {lab_pin.sym} 280 1420 0 0 {name=l127 sig_type=std_logic lab=vbc}
N 360 1470 360 1490 {lab=b[1]}
C {lab_pin.sym} 360 1490 1 0 {name=l128 sig_type=std_logic lab=b[1]}
C {ronsel_atom.sym} 620 1400 0 0 {name=XB2[3:0]}
N 620 1330 620 1310 {lab=vdd}
C {lab_pin.sym} 620 1310 3 0 {name=l129 sig_type=std_logic lab=vdd}
N 560 1380 540 1380 {lab=vbp}
C {lab_pin.sym} 540 1380 0 0 {name=l130 sig_type=std_logic lab=vbp}
N 560 1420 540 1420 {lab=vbc}
C {lab_pin.sym} 540 1420 0 0 {name=l131 sig_type=std_logic lab=vbc}
N 620 1470 620 1490 {lab=b[2]}
C {lab_pin.sym} 620 1490 1 0 {name=l132 sig_type=std_logic lab=b[2]}
C {ronsel_atom.sym} 880 1400 0 0 {name=XB3[7:0]}
N 880 1330 880 1310 {lab=vdd}
C {lab_pin.sym} 880 1310 3 0 {name=l133 sig_type=std_logic lab=vdd}
N 820 1380 800 1380 {lab=vbp}
C {lab_pin.sym} 800 1380 0 0 {name=l134 sig_type=std_logic lab=vbp}
N 820 1420 800 1420 {lab=vbc}
C {lab_pin.sym} 800 1420 0 0 {name=l135 sig_type=std_logic lab=vbc}
N 880 1470 880 1490 {lab=b[3]}
C {lab_pin.sym} 880 1490 1 0 {name=l136 sig_type=std_logic lab=b[3]}
T {WIRE LOADS} 0 1620 0 0 0.4 0.4 {}
T {About 22 fF of routing to the latch row on every tail, taken as MIM to vdd} 0 1660 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1760 0 0 {name=CT[29:0] model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
N 100 1730 100 1710 {lab=t[29:0]}
C {lab_pin.sym} 100 1710 3 0 {name=l137 sig_type=std_logic lab=t[29:0]}
N 100 1790 100 1810 {lab=vdd}
C {lab_pin.sym} 100 1810 1 0 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1760 0 0 {name=CB[3:0] model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
N 360 1730 360 1710 {lab=b[3:0]}
C {lab_pin.sym} 360 1710 3 0 {name=l139 sig_type=std_logic lab=b[3:0]}
N 360 1790 360 1810 {lab=vdd}
C {lab_pin.sym} 360 1810 1 0 {name=l140 sig_type=std_logic lab=vdd}
