v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -500 -260 0 0 {name=p1 lab=vss}
C {iopin.sym} -500 -220 0 0 {name=p2 lab=iref}
C {iopin.sym} -500 -180 0 0 {name=p3 lab=vbp}
C {iopin.sym} -500 -140 0 0 {name=p4 lab=vbc}
T {REFERENCE HALF-UNIT} -100 -360 0 0 0.4 0.4 {}
C {ronsel_atom.sym} 0 -200 0 0 {name=XREF[7:0]}
N 0 -270 0 -290 {lab=vdd}
C {lab_pin.sym} 0 -290 3 0 {name=l1 sig_type=std_logic lab=vdd}
N -60 -200 -80 -200 {lab=vbp}
C {lab_pin.sym} -80 -200 0 0 {name=l2 sig_type=std_logic lab=vbp}
N 0 -130 0 -110 {lab=refmid}
C {lab_pin.sym} 0 -110 1 0 {name=l3 sig_type=std_logic lab=refmid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -160 0 0 {name=MCREF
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
C {lab_pin.sym} 200 -190 3 0 {name=l31 sig_type=std_logic lab=refmid}
C {lab_pin.sym} 160 -160 0 0 {name=l32 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 200 -160 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -130 1 0 {name=l4 sig_type=std_logic lab=vbp}
T {Eight atoms into one 48/1.5 cascode with the gates on its drain (wide-swing).
A copy of one half-unit, so each half-unit mirrors iref exactly} 80 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 300 -150 0 0 {name=RLINK W=1 L=1 model=res_generic_m1 mult=1}
N 300 -180 300 -200 {lab=iref}
C {lab_pin.sym} 300 -200 3 0 {name=l5 sig_type=std_logic lab=iref}
N 300 -120 300 -100 {lab=vbp}
C {lab_pin.sym} 300 -100 1 0 {name=l6 sig_type=std_logic lab=vbp}
T {Metal link between the iref and vbp pins, so that both keep their names} 340 -170 0 0 0.2 0.2 {}
T {DUMMIES} -400 -40 0 0 0.4 0.4 {}
T {The ring of 16 around the reference and the two ends of the copy row.
Gates on vbp like every atom, drains on vdd} -400 -10 0 0 0.2 0.2 {}
C {ronsel_atom.sym} -300 100 0 0 {name=XDUM[17:0]}
C {lab_pin.sym} -300 30 3 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 100 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -300 170 1 0 {name=l36 sig_type=std_logic lab=vdd}
T {CASCODE GATE} -100 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MCOPY[3:0]
W=0.84
L=0.84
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
N 20 70 20 50 {lab=vdd}
C {lab_pin.sym} 20 50 3 0 {name=l7 sig_type=std_logic lab=vdd}
N 20 130 20 150 {lab=ncopy}
C {lab_pin.sym} 20 150 1 0 {name=l8 sig_type=std_logic lab=ncopy}
N -20 100 -40 100 {lab=vbp}
C {lab_pin.sym} -40 100 0 0 {name=l9 sig_type=std_logic lab=vbp}
N 20 100 40 100 {lab=vdd}
C {lab_pin.sym} 40 100 2 0 {name=l10 sig_type=std_logic lab=vdd}
T {Four source replicas without cascodes.
The copy only needs to be near 16 uA, and a cascode here would close a loop through vbc} 60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN1
W=8
L=1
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
N 20 220 20 200 {lab=ncopy}
C {lab_pin.sym} 20 200 3 0 {name=l11 sig_type=std_logic lab=ncopy}
N 20 280 20 300 {lab=vss}
C {lab_pin.sym} 20 300 1 0 {name=l12 sig_type=std_logic lab=vss}
N -20 250 -40 250 {lab=ncopy}
C {lab_pin.sym} -40 250 0 0 {name=l13 sig_type=std_logic lab=ncopy}
N 20 250 40 250 {lab=vss}
C {lab_pin.sym} 40 250 2 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MN2
W=8
L=1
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
N 320 220 320 200 {lab=vbc}
C {lab_pin.sym} 320 200 3 0 {name=l15 sig_type=std_logic lab=vbc}
N 320 280 320 300 {lab=vss}
C {lab_pin.sym} 320 300 1 0 {name=l16 sig_type=std_logic lab=vss}
N 280 250 260 250 {lab=ncopy}
C {lab_pin.sym} 260 250 0 0 {name=l17 sig_type=std_logic lab=ncopy}
N 320 250 340 250 {lab=vss}
C {lab_pin.sym} 340 250 2 0 {name=l18 sig_type=std_logic lab=vss}
T {W/L 8/1 keeps MN2 saturated with vbc at 0.27 V at ss_cold} 360 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 380 0 0 {name=MTOP
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 320 350 320 330 {lab=vdd}
C {lab_pin.sym} 320 330 3 0 {name=l19 sig_type=std_logic lab=vdd}
N 320 410 320 430 {lab=nstack}
C {lab_pin.sym} 320 430 1 0 {name=l20 sig_type=std_logic lab=nstack}
N 280 380 260 380 {lab=vbc}
C {lab_pin.sym} 260 380 0 0 {name=l21 sig_type=std_logic lab=vbc}
N 320 380 340 380 {lab=vdd}
C {lab_pin.sym} 340 380 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 520 0 0 {name=MDIODE[3:0]
W=6
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 320 490 320 470 {lab=nstack}
C {lab_pin.sym} 320 470 3 0 {name=l23 sig_type=std_logic lab=nstack}
N 320 550 320 570 {lab=vbc}
C {lab_pin.sym} 320 570 1 0 {name=l24 sig_type=std_logic lab=vbc}
N 280 520 260 520 {lab=vbc}
C {lab_pin.sym} 260 520 0 0 {name=l25 sig_type=std_logic lab=vbc}
N 320 520 340 520 {lab=vdd}
C {lab_pin.sym} 340 520 2 0 {name=l26 sig_type=std_logic lab=vdd}
T {Triode device with its gate on vbc. It drops about 0.50 V at tt and 0.43 V at ss_cold,
which becomes the source Vsd in every atom} 360 340 0 0 0.2 0.2 {}
T {Four cascode replicas at atom density, body at vdd like the array's} 360 490 0 0 0.2 0.2 {}
T {DECOUPLING} -100 640 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 740 0 0 {name=CBP model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
N 0 710 0 690 {lab=vbp}
C {lab_pin.sym} 0 690 3 0 {name=l27 sig_type=std_logic lab=vbp}
N 0 770 0 790 {lab=vdd}
C {lab_pin.sym} 0 790 1 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 740 0 0 {name=CBC model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
N 200 710 200 690 {lab=vbc}
C {lab_pin.sym} 200 690 3 0 {name=l29 sig_type=std_logic lab=vbc}
N 200 770 200 790 {lab=vdd}
C {lab_pin.sym} 200 790 1 0 {name=l30 sig_type=std_logic lab=vdd}
T {About 2 pF each to vdd} 260 720 0 0 0.2 0.2 {}
