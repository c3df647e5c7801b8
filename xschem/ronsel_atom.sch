v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -80 20 -30 {lab=vdd}
N 20 0 60 0 {lab=vdd}
N 20 30 20 80 {lab=out}
N -80 0 -20 0 {lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS
W=0.84
L=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {iopin.sym} 20 -80 3 0 {name=p1 lab=vdd}
C {ipin.sym} -80 0 0 0 {name=p2 lab=vbp}
C {iopin.sym} 20 80 1 0 {name=p4 lab=out}
C {lab_pin.sym} 60 0 2 0 {name=p5 sig_type=std_logic lab=vdd}
T {W/L 0.84/0.84 at 0.3 V overdrive. The 0.71 um2 gate sets the 4% current sigma.
The cascode is shared by the half-unit or binary cell, outside the matched matrix.
nrd and nrs at the kit's default, which the extracted array gets, so the bias reference sees the same device} 80 -60 0 0 0.2 0.2 {}
