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
T {Eight atoms into one cascode and tail. Vectored atoms keep every atom its own mismatch draw} 0 -340 0 0 0.25 0.25 {}
C {ronsel_atom.sym} 100 -150 0 0 {name=XH0[7:0]}
C {lab_pin.sym} 100 -220 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -150 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 -80 1 0 {name=l3 sig_type=std_logic lab=mid0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 30 0 0 {name=MC0
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 100 0 3 0 {name=l4 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 60 30 0 0 {name=l5 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 100 30 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 60 1 0 {name=l7 sig_type=std_logic lab=t[0]}
C {ronsel_atom.sym} 360 -150 0 0 {name=XH1[7:0]}
C {lab_pin.sym} 360 -220 3 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -150 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 -80 1 0 {name=l10 sig_type=std_logic lab=mid1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 30 0 0 {name=MC1
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 360 0 3 0 {name=l11 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 320 30 0 0 {name=l12 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 360 30 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 60 1 0 {name=l14 sig_type=std_logic lab=t[1]}
C {ronsel_atom.sym} 620 -150 0 0 {name=XH2[7:0]}
C {lab_pin.sym} 620 -220 3 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -150 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -80 1 0 {name=l17 sig_type=std_logic lab=mid2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 30 0 0 {name=MC2
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 0 3 0 {name=l18 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 580 30 0 0 {name=l19 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 620 30 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 60 1 0 {name=l21 sig_type=std_logic lab=t[2]}
C {ronsel_atom.sym} 880 -150 0 0 {name=XH3[7:0]}
C {lab_pin.sym} 880 -220 3 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -150 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 -80 1 0 {name=l24 sig_type=std_logic lab=mid3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 30 0 0 {name=MC3
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 880 0 3 0 {name=l25 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 840 30 0 0 {name=l26 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 880 30 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 60 1 0 {name=l28 sig_type=std_logic lab=t[3]}
C {ronsel_atom.sym} 1140 -150 0 0 {name=XH4[7:0]}
C {lab_pin.sym} 1140 -220 3 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -150 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1140 -80 1 0 {name=l31 sig_type=std_logic lab=mid4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 30 0 0 {name=MC4
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1140 0 3 0 {name=l32 sig_type=std_logic lab=mid4}
C {lab_pin.sym} 1100 30 0 0 {name=l33 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1140 30 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 60 1 0 {name=l35 sig_type=std_logic lab=t[4]}
C {ronsel_atom.sym} 1400 -150 0 0 {name=XH5[7:0]}
C {lab_pin.sym} 1400 -220 3 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -150 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 -80 1 0 {name=l38 sig_type=std_logic lab=mid5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 30 0 0 {name=MC5
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1400 0 3 0 {name=l39 sig_type=std_logic lab=mid5}
C {lab_pin.sym} 1360 30 0 0 {name=l40 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1400 30 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 60 1 0 {name=l42 sig_type=std_logic lab=t[5]}
C {ronsel_atom.sym} 100 270 0 0 {name=XH6[7:0]}
C {lab_pin.sym} 100 200 3 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 270 0 0 {name=l44 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 340 1 0 {name=l45 sig_type=std_logic lab=mid6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 450 0 0 {name=MC6
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 100 420 3 0 {name=l46 sig_type=std_logic lab=mid6}
C {lab_pin.sym} 60 450 0 0 {name=l47 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 100 450 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 480 1 0 {name=l49 sig_type=std_logic lab=t[6]}
C {ronsel_atom.sym} 360 270 0 0 {name=XH7[7:0]}
C {lab_pin.sym} 360 200 3 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 270 0 0 {name=l51 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 340 1 0 {name=l52 sig_type=std_logic lab=mid7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 450 0 0 {name=MC7
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 360 420 3 0 {name=l53 sig_type=std_logic lab=mid7}
C {lab_pin.sym} 320 450 0 0 {name=l54 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 360 450 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 480 1 0 {name=l56 sig_type=std_logic lab=t[7]}
C {ronsel_atom.sym} 620 270 0 0 {name=XH8[7:0]}
C {lab_pin.sym} 620 200 3 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 270 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 340 1 0 {name=l59 sig_type=std_logic lab=mid8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 450 0 0 {name=MC8
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 420 3 0 {name=l60 sig_type=std_logic lab=mid8}
C {lab_pin.sym} 580 450 0 0 {name=l61 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 620 450 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 480 1 0 {name=l63 sig_type=std_logic lab=t[8]}
C {ronsel_atom.sym} 880 270 0 0 {name=XH9[7:0]}
C {lab_pin.sym} 880 200 3 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 270 0 0 {name=l65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 340 1 0 {name=l66 sig_type=std_logic lab=mid9}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 450 0 0 {name=MC9
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 880 420 3 0 {name=l67 sig_type=std_logic lab=mid9}
C {lab_pin.sym} 840 450 0 0 {name=l68 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 880 450 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 480 1 0 {name=l70 sig_type=std_logic lab=t[9]}
C {ronsel_atom.sym} 1140 270 0 0 {name=XH10[7:0]}
C {lab_pin.sym} 1140 200 3 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 270 0 0 {name=l72 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1140 340 1 0 {name=l73 sig_type=std_logic lab=mid10}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 450 0 0 {name=MC10
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1140 420 3 0 {name=l74 sig_type=std_logic lab=mid10}
C {lab_pin.sym} 1100 450 0 0 {name=l75 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1140 450 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 480 1 0 {name=l77 sig_type=std_logic lab=t[10]}
C {ronsel_atom.sym} 1400 270 0 0 {name=XH11[7:0]}
C {lab_pin.sym} 1400 200 3 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 270 0 0 {name=l79 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 340 1 0 {name=l80 sig_type=std_logic lab=mid11}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 450 0 0 {name=MC11
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1400 420 3 0 {name=l81 sig_type=std_logic lab=mid11}
C {lab_pin.sym} 1360 450 0 0 {name=l82 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1400 450 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 480 1 0 {name=l84 sig_type=std_logic lab=t[11]}
C {ronsel_atom.sym} 100 690 0 0 {name=XH12[7:0]}
C {lab_pin.sym} 100 620 3 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 690 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 760 1 0 {name=l87 sig_type=std_logic lab=mid12}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 870 0 0 {name=MC12
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 100 840 3 0 {name=l88 sig_type=std_logic lab=mid12}
C {lab_pin.sym} 60 870 0 0 {name=l89 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 100 870 2 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 900 1 0 {name=l91 sig_type=std_logic lab=t[12]}
C {ronsel_atom.sym} 360 690 0 0 {name=XH13[7:0]}
C {lab_pin.sym} 360 620 3 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 690 0 0 {name=l93 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 760 1 0 {name=l94 sig_type=std_logic lab=mid13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 870 0 0 {name=MC13
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 360 840 3 0 {name=l95 sig_type=std_logic lab=mid13}
C {lab_pin.sym} 320 870 0 0 {name=l96 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 360 870 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 900 1 0 {name=l98 sig_type=std_logic lab=t[13]}
C {ronsel_atom.sym} 620 690 0 0 {name=XH14[7:0]}
C {lab_pin.sym} 620 620 3 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 690 0 0 {name=l100 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 760 1 0 {name=l101 sig_type=std_logic lab=mid14}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 870 0 0 {name=MC14
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 840 3 0 {name=l102 sig_type=std_logic lab=mid14}
C {lab_pin.sym} 580 870 0 0 {name=l103 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 620 870 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 900 1 0 {name=l105 sig_type=std_logic lab=t[14]}
C {ronsel_atom.sym} 880 690 0 0 {name=XH15[7:0]}
C {lab_pin.sym} 880 620 3 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 690 0 0 {name=l107 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 760 1 0 {name=l108 sig_type=std_logic lab=mid15}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 870 0 0 {name=MC15
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 880 840 3 0 {name=l109 sig_type=std_logic lab=mid15}
C {lab_pin.sym} 840 870 0 0 {name=l110 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 880 870 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 900 1 0 {name=l112 sig_type=std_logic lab=t[15]}
C {ronsel_atom.sym} 1140 690 0 0 {name=XH16[7:0]}
C {lab_pin.sym} 1140 620 3 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 690 0 0 {name=l114 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1140 760 1 0 {name=l115 sig_type=std_logic lab=mid16}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 870 0 0 {name=MC16
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1140 840 3 0 {name=l116 sig_type=std_logic lab=mid16}
C {lab_pin.sym} 1100 870 0 0 {name=l117 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1140 870 2 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 900 1 0 {name=l119 sig_type=std_logic lab=t[16]}
C {ronsel_atom.sym} 1400 690 0 0 {name=XH17[7:0]}
C {lab_pin.sym} 1400 620 3 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 690 0 0 {name=l121 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 760 1 0 {name=l122 sig_type=std_logic lab=mid17}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 870 0 0 {name=MC17
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1400 840 3 0 {name=l123 sig_type=std_logic lab=mid17}
C {lab_pin.sym} 1360 870 0 0 {name=l124 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1400 870 2 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 900 1 0 {name=l126 sig_type=std_logic lab=t[17]}
C {ronsel_atom.sym} 100 1110 0 0 {name=XH18[7:0]}
C {lab_pin.sym} 100 1040 3 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 1110 0 0 {name=l128 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 1180 1 0 {name=l129 sig_type=std_logic lab=mid18}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 1290 0 0 {name=MC18
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 100 1260 3 0 {name=l130 sig_type=std_logic lab=mid18}
C {lab_pin.sym} 60 1290 0 0 {name=l131 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 100 1290 2 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1320 1 0 {name=l133 sig_type=std_logic lab=t[18]}
C {ronsel_atom.sym} 360 1110 0 0 {name=XH19[7:0]}
C {lab_pin.sym} 360 1040 3 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1110 0 0 {name=l135 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 1180 1 0 {name=l136 sig_type=std_logic lab=mid19}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1290 0 0 {name=MC19
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 360 1260 3 0 {name=l137 sig_type=std_logic lab=mid19}
C {lab_pin.sym} 320 1290 0 0 {name=l138 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 360 1290 2 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1320 1 0 {name=l140 sig_type=std_logic lab=t[19]}
C {ronsel_atom.sym} 620 1110 0 0 {name=XH20[7:0]}
C {lab_pin.sym} 620 1040 3 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1110 0 0 {name=l142 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 1180 1 0 {name=l143 sig_type=std_logic lab=mid20}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1290 0 0 {name=MC20
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 1260 3 0 {name=l144 sig_type=std_logic lab=mid20}
C {lab_pin.sym} 580 1290 0 0 {name=l145 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 620 1290 2 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1320 1 0 {name=l147 sig_type=std_logic lab=t[20]}
C {ronsel_atom.sym} 880 1110 0 0 {name=XH21[7:0]}
C {lab_pin.sym} 880 1040 3 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1110 0 0 {name=l149 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 1180 1 0 {name=l150 sig_type=std_logic lab=mid21}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1290 0 0 {name=MC21
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 880 1260 3 0 {name=l151 sig_type=std_logic lab=mid21}
C {lab_pin.sym} 840 1290 0 0 {name=l152 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 880 1290 2 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1320 1 0 {name=l154 sig_type=std_logic lab=t[21]}
C {ronsel_atom.sym} 1140 1110 0 0 {name=XH22[7:0]}
C {lab_pin.sym} 1140 1040 3 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1110 0 0 {name=l156 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1140 1180 1 0 {name=l157 sig_type=std_logic lab=mid22}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1290 0 0 {name=MC22
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1140 1260 3 0 {name=l158 sig_type=std_logic lab=mid22}
C {lab_pin.sym} 1100 1290 0 0 {name=l159 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1140 1290 2 0 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1320 1 0 {name=l161 sig_type=std_logic lab=t[22]}
C {ronsel_atom.sym} 1400 1110 0 0 {name=XH23[7:0]}
C {lab_pin.sym} 1400 1040 3 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 1110 0 0 {name=l163 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 1180 1 0 {name=l164 sig_type=std_logic lab=mid23}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1290 0 0 {name=MC23
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1400 1260 3 0 {name=l165 sig_type=std_logic lab=mid23}
C {lab_pin.sym} 1360 1290 0 0 {name=l166 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1400 1290 2 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1320 1 0 {name=l168 sig_type=std_logic lab=t[23]}
C {ronsel_atom.sym} 100 1530 0 0 {name=XH24[7:0]}
C {lab_pin.sym} 100 1460 3 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 1530 0 0 {name=l170 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 1600 1 0 {name=l171 sig_type=std_logic lab=mid24}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 1710 0 0 {name=MC24
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 100 1680 3 0 {name=l172 sig_type=std_logic lab=mid24}
C {lab_pin.sym} 60 1710 0 0 {name=l173 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 100 1710 2 0 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1740 1 0 {name=l175 sig_type=std_logic lab=t[24]}
C {ronsel_atom.sym} 360 1530 0 0 {name=XH25[7:0]}
C {lab_pin.sym} 360 1460 3 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1530 0 0 {name=l177 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 1600 1 0 {name=l178 sig_type=std_logic lab=mid25}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1710 0 0 {name=MC25
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 360 1680 3 0 {name=l179 sig_type=std_logic lab=mid25}
C {lab_pin.sym} 320 1710 0 0 {name=l180 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 360 1710 2 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1740 1 0 {name=l182 sig_type=std_logic lab=t[25]}
C {ronsel_atom.sym} 620 1530 0 0 {name=XH26[7:0]}
C {lab_pin.sym} 620 1460 3 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1530 0 0 {name=l184 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 1600 1 0 {name=l185 sig_type=std_logic lab=mid26}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1710 0 0 {name=MC26
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 1680 3 0 {name=l186 sig_type=std_logic lab=mid26}
C {lab_pin.sym} 580 1710 0 0 {name=l187 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 620 1710 2 0 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1740 1 0 {name=l189 sig_type=std_logic lab=t[26]}
C {ronsel_atom.sym} 880 1530 0 0 {name=XH27[7:0]}
C {lab_pin.sym} 880 1460 3 0 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1530 0 0 {name=l191 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 1600 1 0 {name=l192 sig_type=std_logic lab=mid27}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1710 0 0 {name=MC27
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 880 1680 3 0 {name=l193 sig_type=std_logic lab=mid27}
C {lab_pin.sym} 840 1710 0 0 {name=l194 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 880 1710 2 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1740 1 0 {name=l196 sig_type=std_logic lab=t[27]}
C {ronsel_atom.sym} 1140 1530 0 0 {name=XH28[7:0]}
C {lab_pin.sym} 1140 1460 3 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1530 0 0 {name=l198 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1140 1600 1 0 {name=l199 sig_type=std_logic lab=mid28}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1710 0 0 {name=MC28
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1140 1680 3 0 {name=l200 sig_type=std_logic lab=mid28}
C {lab_pin.sym} 1100 1710 0 0 {name=l201 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1140 1710 2 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1740 1 0 {name=l203 sig_type=std_logic lab=t[28]}
C {ronsel_atom.sym} 1400 1530 0 0 {name=XH29[7:0]}
C {lab_pin.sym} 1400 1460 3 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 1530 0 0 {name=l205 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 1600 1 0 {name=l206 sig_type=std_logic lab=mid29}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1710 0 0 {name=MC29
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1400 1680 3 0 {name=l207 sig_type=std_logic lab=mid29}
C {lab_pin.sym} 1360 1710 0 0 {name=l208 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1400 1710 2 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1740 1 0 {name=l210 sig_type=std_logic lab=t[29]}
T {Cascodes are lvt with the body at vdd, so that vbc stays above ground at ss_cold.
W/L 48/1.5 in four fingers, 6 um of width per atom, gives about 0.15 V of overdrive
and keeps a half-unit within 0.1% up to a 0.97 V tail} 1640 -150 0 0 0.2 0.2 {}
T {BINARY CELLS} 0 1920 0 0 0.4 0.4 {}
T {1, 2, 4 and 8 atoms, each cell into its own cascode. Unsorted, so their error sets the 4% atom target} 0 1960 0 0 0.25 0.25 {}
C {ronsel_atom.sym} 100 2150 0 0 {name=XB0}
C {lab_pin.sym} 100 2080 3 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 2150 0 0 {name=l212 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 2220 1 0 {name=l213 sig_type=std_logic lab=midb0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 2330 0 0 {name=MCB0
W=6
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 100 2300 3 0 {name=l214 sig_type=std_logic lab=midb0}
C {lab_pin.sym} 60 2330 0 0 {name=l215 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 100 2330 2 0 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 2360 1 0 {name=l217 sig_type=std_logic lab=b[0]}
C {ronsel_atom.sym} 360 2150 0 0 {name=XB1[1:0]}
C {lab_pin.sym} 360 2080 3 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 2150 0 0 {name=l219 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 2220 1 0 {name=l220 sig_type=std_logic lab=midb1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 2330 0 0 {name=MCB1
W=12
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 360 2300 3 0 {name=l221 sig_type=std_logic lab=midb1}
C {lab_pin.sym} 320 2330 0 0 {name=l222 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 360 2330 2 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 2360 1 0 {name=l224 sig_type=std_logic lab=b[1]}
C {ronsel_atom.sym} 620 2150 0 0 {name=XB2[3:0]}
C {lab_pin.sym} 620 2080 3 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 2150 0 0 {name=l226 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 2220 1 0 {name=l227 sig_type=std_logic lab=midb2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2330 0 0 {name=MCB2
W=24
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 2300 3 0 {name=l228 sig_type=std_logic lab=midb2}
C {lab_pin.sym} 580 2330 0 0 {name=l229 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 620 2330 2 0 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2360 1 0 {name=l231 sig_type=std_logic lab=b[2]}
C {ronsel_atom.sym} 880 2150 0 0 {name=XB3[7:0]}
C {lab_pin.sym} 880 2080 3 0 {name=l232 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2150 0 0 {name=l233 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 2220 1 0 {name=l234 sig_type=std_logic lab=midb3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 2330 0 0 {name=MCB3
W=48
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 880 2300 3 0 {name=l235 sig_type=std_logic lab=midb3}
C {lab_pin.sym} 840 2330 0 0 {name=l236 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 880 2330 2 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2360 1 0 {name=l238 sig_type=std_logic lab=b[3]}
T {Cascode width scales with the cell's current, 6 um an atom} 1160 2150 0 0 0.2 0.2 {}
T {DUMMIES} 0 2480 0 0 0.4 0.4 {}
T {The spare place of the 16 by 16 matrix and the ring of 68 around it. Gates on vbp like
every atom, drains on vdd} 0 2520 0 0 0.25 0.25 {}
C {ronsel_atom.sym} 100 2650 0 0 {name=XDUM[68:0]}
C {lab_pin.sym} 100 2580 3 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 2650 0 0 {name=l240 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 2720 1 0 {name=l241 sig_type=std_logic lab=vdd}
