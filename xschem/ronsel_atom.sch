v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -80 20 -30 {lab=vdd}
N 20 0 60 0 {lab=vdd}
N 20 30 20 50 {lab=mid}
N 20 50 20 70 {lab=mid}
N 20 100 60 100 {lab=vdd}
N 20 130 20 180 {lab=out}
N -80 0 -20 0 {lab=vbp}
N -80 100 -20 100 {lab=vbc}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MC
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
C {iopin.sym} 20 -80 3 0 {name=p1 lab=vdd}
C {ipin.sym} -80 0 0 0 {name=p2 lab=vbp}
C {ipin.sym} -80 100 0 0 {name=p3 lab=vbc}
C {iopin.sym} 20 180 1 0 {name=p4 lab=out}
C {lab_pin.sym} 60 0 2 0 {name=p5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 100 2 0 {name=p6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 50 2 0 {name=p7 sig_type=std_logic lab=mid}
T {W/L 0.84/0.84 at 0.3 V overdrive. The 0.71 um2 gate sets the 4% current sigma} 80 -40 0 0 0.2 0.2 {}
T {lvt, so that vbc stays above ground at ss_cold. W/L 6/1.5 for about 0.15 V overdrive
and the gain that keeps a half-unit within 0.1% up to a 0.97 V tail} 80 60 0 0 0.2 0.2 {}
