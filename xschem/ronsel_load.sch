v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RP
W=5.73
L=3.13
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l4 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {250 ohm at tt with the head, L from a DC sweep} 110 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=RN
W=5.73
L=3.13
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l7 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 0 180 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 150 0 0 {name=l9 sig_type=std_logic lab=vss}
T {widest fixed width, for 1 mA} 110 130 0 0 0.25 0.25 {}
