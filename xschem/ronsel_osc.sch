v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=en}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=out}
T {INPUT DIODE AND MIRRORS} -400 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=MD
W=80
L=1
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l9 sig_type=std_logic lab=vss}
T {LVT and wide, so the bus stays under 0.6 V at ss_cold} 110 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -450 0 0 {name=CW model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -480 0 1 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 -420 0 1 {name=l11 sig_type=std_logic lab=vss}
T {osc bus wire estimate, about 100 fF} 110 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -600 0 0 {name=MR
W=20
L=1
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l12 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l13 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l15 sig_type=std_logic lab=vss}
T {quarter of MD, feeds the pMOS mirror} 810 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -450 0 0 {name=MPD
W=4
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l17 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l18 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {STAGE 1, NAND WITH EN} -400 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1S
W=4
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l21 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l22 sig_type=std_logic lab=vp[1]}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {starving pMOS, same as MPD} 110 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l24 sig_type=std_logic lab=vp[1]}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l25 sig_type=std_logic lab=n[5]}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l26 sig_type=std_logic lab=n[1]}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {switches sized well above the 7.8 uA starving current} 110 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MP1E
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l29 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l30 sig_type=std_logic lab=n[1]}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {not starved, holds n[1] high with no bus current} 810 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l32 sig_type=std_logic lab=n[1]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l33 sig_type=std_logic lab=n[5]}
C {devices/lab_pin.sym} 20 30 0 1 {name=l34 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1E
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l36 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l37 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 130 0 1 {name=l38 sig_type=std_logic lab=vn[1]}
C {devices/lab_pin.sym} 20 100 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN1S
W=20
L=1
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l40 sig_type=std_logic lab=vn[1]}
C {devices/lab_pin.sym} -20 200 0 0 {name=l41 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 230 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l43 sig_type=std_logic lab=vss}
T {starving nMOS, quarter of MD} 110 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.28 L=2.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l44 sig_type=std_logic lab=n[1]}
C {devices/lab_pin.sym} 700 30 0 1 {name=l45 sig_type=std_logic lab=vss}
T {stage load, about 11 fF, sets the frequency: 75, 58 and 63 MHz at tt, ss_cold and ff_hot, clear of clk/2 and clk/3} 810 -20 0 0 0.25 0.25 {}
T {STAGES 2 TO 5} -400 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MPS[5:2]
W=4
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 420 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 450 0 0 {name=l47 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 480 0 1 {name=l48 sig_type=std_logic lab=vp[5:2]}
C {devices/lab_pin.sym} 20 450 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MP[5:2]
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 520 0 1 {name=l50 sig_type=std_logic lab=vp[5:2]}
C {devices/lab_pin.sym} -20 550 0 0 {name=l51 sig_type=std_logic lab=n[4:1]}
C {devices/lab_pin.sym} 20 580 0 1 {name=l52 sig_type=std_logic lab=n[5:2]}
C {devices/lab_pin.sym} 20 550 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MN[5:2]
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 620 0 1 {name=l54 sig_type=std_logic lab=n[5:2]}
C {devices/lab_pin.sym} -20 650 0 0 {name=l55 sig_type=std_logic lab=n[4:1]}
C {devices/lab_pin.sym} 20 680 0 1 {name=l56 sig_type=std_logic lab=vn[5:2]}
C {devices/lab_pin.sym} 20 650 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=MNS[5:2]
W=20
L=1
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 720 0 1 {name=l58 sig_type=std_logic lab=vn[5:2]}
C {devices/lab_pin.sym} -20 750 0 0 {name=l59 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 780 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 750 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 550 0 0 {name=C[5:2] model=cap_mim_m3_1 W=2.28 L=2.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 520 0 1 {name=l62 sig_type=std_logic lab=n[5:2]}
C {devices/lab_pin.sym} 700 580 0 1 {name=l63 sig_type=std_logic lab=vss}
T {OUTPUT BUFFER} -400 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MBP1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l65 sig_type=std_logic lab=n[4]}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l66 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {long L limits crossover current on the slow ring edges} 110 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MBP2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l69 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l70 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MBN1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l72 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l73 sig_type=std_logic lab=n[4]}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l74 sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MBN2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l76 sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l77 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1100 0 0 {name=MBP3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l81 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l82 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=MBN3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l84 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l85 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l87 sig_type=std_logic lab=vss}
