v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK AND TEST INVERTERS} 0 -300 0 0 0.3 0.3 {}
T {MASTER} 700 -300 0 0 0.3 0.3 {}
T {SLAVE} 1700 -300 0 0 0.3 0.3 {}
T {LOW-SWING DRIVER} 0 300 0 0 0.3 0.3 {}
T {DRIVER RAIL} 1600 300 0 0 0.3 0.3 {}
T {SWITCH PAIR AND TEST SWITCH} 0 900 0 0 0.3 0.3 {}
T {WIRE LOADS} 1000 900 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=ck}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=d}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=tsel}
C {iopin.sym} -300 0 0 1 {name=p6 lab=tail}
C {iopin.sym} -300 40 0 1 {name=p7 lab=outp}
C {iopin.sym} -300 80 0 1 {name=p8 lab=outn}
C {iopin.sym} -300 120 0 1 {name=p9 lab=osc}
T {No nodeset here. A testbench sets the state with a nodeset on q and qb, and a default in the cell would override a testbench nodeset that comes before the instance.} -300 -380 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPck W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l_MPck_g lab=ck}
C {lab_pin.sym} 20 -230 0 1 {name=l_MPck_t lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l_MPck_b lab=ckb}
C {lab_pin.sym} 20 -200 0 1 {name=l_MPck_w lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MNck W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l_MNck_g lab=ck}
C {lab_pin.sym} 20 -110 0 1 {name=l_MNck_t lab=ckb}
C {lab_pin.sym} 20 -50 0 1 {name=l_MNck_b lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l_MNck_w lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 -200 0 0 {name=MPts W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -200 0 0 {name=l_MPts_g lab=tsel}
C {lab_pin.sym} 270 -230 0 1 {name=l_MPts_t lab=vdd}
C {lab_pin.sym} 270 -170 0 1 {name=l_MPts_b lab=tselb}
C {lab_pin.sym} 270 -200 0 1 {name=l_MPts_w lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 -80 0 0 {name=MNts W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -80 0 0 {name=l_MNts_g lab=tsel}
C {lab_pin.sym} 270 -110 0 1 {name=l_MNts_t lab=tselb}
C {lab_pin.sym} 270 -50 0 1 {name=l_MNts_b lab=vss}
C {lab_pin.sym} 270 -80 0 1 {name=l_MNts_w lab=vss}
T {minimum inverters} 0 0 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPm1a W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=l_MPm1a_g lab=d}
C {lab_pin.sym} 720 -230 0 1 {name=l_MPm1a_t lab=vdd}
C {lab_pin.sym} 720 -170 0 1 {name=l_MPm1a_b lab=p1}
C {lab_pin.sym} 720 -200 0 1 {name=l_MPm1a_w lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -80 0 0 {name=MPm1b W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -80 0 0 {name=l_MPm1b_g lab=ck}
C {lab_pin.sym} 720 -110 0 1 {name=l_MPm1b_t lab=p1}
C {lab_pin.sym} 720 -50 0 1 {name=l_MPm1b_b lab=mb}
C {lab_pin.sym} 720 -80 0 1 {name=l_MPm1b_w lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 40 0 0 {name=MNm1b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 40 0 0 {name=l_MNm1b_g lab=ckb}
C {lab_pin.sym} 720 10 0 1 {name=l_MNm1b_t lab=mb}
C {lab_pin.sym} 720 70 0 1 {name=l_MNm1b_b lab=n1}
C {lab_pin.sym} 720 40 0 1 {name=l_MNm1b_w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MNm1a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l_MNm1a_g lab=d}
C {lab_pin.sym} 720 130 0 1 {name=l_MNm1a_t lab=n1}
C {lab_pin.sym} 720 190 0 1 {name=l_MNm1a_b lab=vss}
C {lab_pin.sym} 720 160 0 1 {name=l_MNm1a_w lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 950 -200 0 0 {name=MPm2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 930 -200 0 0 {name=l_MPm2_g lab=mb}
C {lab_pin.sym} 970 -230 0 1 {name=l_MPm2_t lab=vdd}
C {lab_pin.sym} 970 -170 0 1 {name=l_MPm2_b lab=m}
C {lab_pin.sym} 970 -200 0 1 {name=l_MPm2_w lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 950 -80 0 0 {name=MNm2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 930 -80 0 0 {name=l_MNm2_g lab=mb}
C {lab_pin.sym} 970 -110 0 1 {name=l_MNm2_t lab=m}
C {lab_pin.sym} 970 -50 0 1 {name=l_MNm2_b lab=vss}
C {lab_pin.sym} 970 -80 0 1 {name=l_MNm2_w lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPm3a W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l_MPm3a_g lab=m}
C {lab_pin.sym} 1220 -230 0 1 {name=l_MPm3a_t lab=vdd}
C {lab_pin.sym} 1220 -170 0 1 {name=l_MPm3a_b lab=p3}
C {lab_pin.sym} 1220 -200 0 1 {name=l_MPm3a_w lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -80 0 0 {name=MPm3b W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -80 0 0 {name=l_MPm3b_g lab=ckb}
C {lab_pin.sym} 1220 -110 0 1 {name=l_MPm3b_t lab=p3}
C {lab_pin.sym} 1220 -50 0 1 {name=l_MPm3b_b lab=mb}
C {lab_pin.sym} 1220 -80 0 1 {name=l_MPm3b_w lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=MNm3b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 40 0 0 {name=l_MNm3b_g lab=ck}
C {lab_pin.sym} 1220 10 0 1 {name=l_MNm3b_t lab=mb}
C {lab_pin.sym} 1220 70 0 1 {name=l_MNm3b_b lab=n3}
C {lab_pin.sym} 1220 40 0 1 {name=l_MNm3b_w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MNm3a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 160 0 0 {name=l_MNm3a_g lab=m}
C {lab_pin.sym} 1220 130 0 1 {name=l_MNm3a_t lab=n3}
C {lab_pin.sym} 1220 190 0 1 {name=l_MNm3a_b lab=vss}
C {lab_pin.sym} 1220 160 0 1 {name=l_MNm3a_w lab=vss}
T {full swing, minimum size. d is a buf_2 output and has half a period to settle} 700 240 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MPsp1a W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -200 0 0 {name=l_MPsp1a_g lab=m}
C {lab_pin.sym} 1720 -230 0 1 {name=l_MPsp1a_t lab=vdd}
C {lab_pin.sym} 1720 -170 0 1 {name=l_MPsp1a_b lab=pp5}
C {lab_pin.sym} 1720 -200 0 1 {name=l_MPsp1a_w lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -80 0 0 {name=MPsp1b W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -80 0 0 {name=l_MPsp1b_g lab=ckb}
C {lab_pin.sym} 1720 -110 0 1 {name=l_MPsp1b_t lab=pp5}
C {lab_pin.sym} 1720 -50 0 1 {name=l_MPsp1b_b lab=sb}
C {lab_pin.sym} 1720 -80 0 1 {name=l_MPsp1b_w lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 40 0 0 {name=MNsp1b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 40 0 0 {name=l_MNsp1b_g lab=ck}
C {lab_pin.sym} 1720 10 0 1 {name=l_MNsp1b_t lab=sb}
C {lab_pin.sym} 1720 70 0 1 {name=l_MNsp1b_b lab=np5}
C {lab_pin.sym} 1720 40 0 1 {name=l_MNsp1b_w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 160 0 0 {name=MNsp1a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 160 0 0 {name=l_MNsp1a_g lab=m}
C {lab_pin.sym} 1720 130 0 1 {name=l_MNsp1a_t lab=np5}
C {lab_pin.sym} 1720 190 0 1 {name=l_MNsp1a_b lab=vss}
C {lab_pin.sym} 1720 160 0 1 {name=l_MNsp1a_w lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -200 0 0 {name=MPsp2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1930 -200 0 0 {name=l_MPsp2_g lab=sb}
C {lab_pin.sym} 1970 -230 0 1 {name=l_MPsp2_t lab=vdd}
C {lab_pin.sym} 1970 -170 0 1 {name=l_MPsp2_b lab=q}
C {lab_pin.sym} 1970 -200 0 1 {name=l_MPsp2_w lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -80 0 0 {name=MNsp2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1930 -80 0 0 {name=l_MNsp2_g lab=sb}
C {lab_pin.sym} 1970 -110 0 1 {name=l_MNsp2_t lab=q}
C {lab_pin.sym} 1970 -50 0 1 {name=l_MNsp2_b lab=vss}
C {lab_pin.sym} 1970 -80 0 1 {name=l_MNsp2_w lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MPsp3a W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -200 0 0 {name=l_MPsp3a_g lab=q}
C {lab_pin.sym} 2220 -230 0 1 {name=l_MPsp3a_t lab=vdd}
C {lab_pin.sym} 2220 -170 0 1 {name=l_MPsp3a_b lab=pp6}
C {lab_pin.sym} 2220 -200 0 1 {name=l_MPsp3a_w lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -80 0 0 {name=MPsp3b W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -80 0 0 {name=l_MPsp3b_g lab=ck}
C {lab_pin.sym} 2220 -110 0 1 {name=l_MPsp3b_t lab=pp6}
C {lab_pin.sym} 2220 -50 0 1 {name=l_MPsp3b_b lab=sb}
C {lab_pin.sym} 2220 -80 0 1 {name=l_MPsp3b_w lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 40 0 0 {name=MNsp3b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 40 0 0 {name=l_MNsp3b_g lab=ckb}
C {lab_pin.sym} 2220 10 0 1 {name=l_MNsp3b_t lab=sb}
C {lab_pin.sym} 2220 70 0 1 {name=l_MNsp3b_b lab=np6}
C {lab_pin.sym} 2220 40 0 1 {name=l_MNsp3b_w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 160 0 0 {name=MNsp3a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 160 0 0 {name=l_MNsp3a_g lab=q}
C {lab_pin.sym} 2220 130 0 1 {name=l_MNsp3a_t lab=np6}
C {lab_pin.sym} 2220 190 0 1 {name=l_MNsp3a_b lab=vss}
C {lab_pin.sym} 2220 160 0 1 {name=l_MNsp3a_w lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -200 0 0 {name=MPsn1a W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2430 -200 0 0 {name=l_MPsn1a_g lab=mb}
C {lab_pin.sym} 2470 -230 0 1 {name=l_MPsn1a_t lab=vdd}
C {lab_pin.sym} 2470 -170 0 1 {name=l_MPsn1a_b lab=pn5}
C {lab_pin.sym} 2470 -200 0 1 {name=l_MPsn1a_w lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -80 0 0 {name=MPsn1b W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2430 -80 0 0 {name=l_MPsn1b_g lab=ckb}
C {lab_pin.sym} 2470 -110 0 1 {name=l_MPsn1b_t lab=pn5}
C {lab_pin.sym} 2470 -50 0 1 {name=l_MPsn1b_b lab=s}
C {lab_pin.sym} 2470 -80 0 1 {name=l_MPsn1b_w lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2450 40 0 0 {name=MNsn1b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2430 40 0 0 {name=l_MNsn1b_g lab=ck}
C {lab_pin.sym} 2470 10 0 1 {name=l_MNsn1b_t lab=s}
C {lab_pin.sym} 2470 70 0 1 {name=l_MNsn1b_b lab=nn5}
C {lab_pin.sym} 2470 40 0 1 {name=l_MNsn1b_w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2450 160 0 0 {name=MNsn1a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2430 160 0 0 {name=l_MNsn1a_g lab=mb}
C {lab_pin.sym} 2470 130 0 1 {name=l_MNsn1a_t lab=nn5}
C {lab_pin.sym} 2470 190 0 1 {name=l_MNsn1a_b lab=vss}
C {lab_pin.sym} 2470 160 0 1 {name=l_MNsn1a_w lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=MPsn2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -200 0 0 {name=l_MPsn2_g lab=s}
C {lab_pin.sym} 2720 -230 0 1 {name=l_MPsn2_t lab=vdd}
C {lab_pin.sym} 2720 -170 0 1 {name=l_MPsn2_b lab=qb}
C {lab_pin.sym} 2720 -200 0 1 {name=l_MPsn2_w lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -80 0 0 {name=MNsn2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -80 0 0 {name=l_MNsn2_g lab=s}
C {lab_pin.sym} 2720 -110 0 1 {name=l_MNsn2_t lab=qb}
C {lab_pin.sym} 2720 -50 0 1 {name=l_MNsn2_b lab=vss}
C {lab_pin.sym} 2720 -80 0 1 {name=l_MNsn2_w lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -200 0 0 {name=MPsn3a W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2930 -200 0 0 {name=l_MPsn3a_g lab=qb}
C {lab_pin.sym} 2970 -230 0 1 {name=l_MPsn3a_t lab=vdd}
C {lab_pin.sym} 2970 -170 0 1 {name=l_MPsn3a_b lab=pn6}
C {lab_pin.sym} 2970 -200 0 1 {name=l_MPsn3a_w lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -80 0 0 {name=MPsn3b W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2930 -80 0 0 {name=l_MPsn3b_g lab=ck}
C {lab_pin.sym} 2970 -110 0 1 {name=l_MPsn3b_t lab=pn6}
C {lab_pin.sym} 2970 -50 0 1 {name=l_MPsn3b_b lab=s}
C {lab_pin.sym} 2970 -80 0 1 {name=l_MPsn3b_w lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2950 40 0 0 {name=MNsn3b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2930 40 0 0 {name=l_MNsn3b_g lab=ckb}
C {lab_pin.sym} 2970 10 0 1 {name=l_MNsn3b_t lab=s}
C {lab_pin.sym} 2970 70 0 1 {name=l_MNsn3b_b lab=nn6}
C {lab_pin.sym} 2970 40 0 1 {name=l_MNsn3b_w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2950 160 0 0 {name=MNsn3a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2930 160 0 0 {name=l_MNsn3a_g lab=qb}
C {lab_pin.sym} 2970 130 0 1 {name=l_MNsn3a_t lab=nn6}
C {lab_pin.sym} 2970 190 0 1 {name=l_MNsn3a_b lab=vss}
C {lab_pin.sym} 2970 160 0 1 {name=l_MNsn3a_w lab=vss}
T {Two equal slaves, one from m and one from mb. At every rising edge of ck the gate that falls is pulled down through the same clocked nMOS stack, inverter and driver, whichever way the cell switches} 1700 240 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNdp W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l_MNdp_g lab=q}
C {lab_pin.sym} 20 370 0 1 {name=l_MNdp_t lab=gp}
C {lab_pin.sym} 20 430 0 1 {name=l_MNdp_b lab=x}
C {lab_pin.sym} 20 400 0 1 {name=l_MNdp_w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 400 0 0 {name=MNdn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 400 0 0 {name=l_MNdn_g lab=qb}
C {lab_pin.sym} 270 370 0 1 {name=l_MNdn_t lab=gn}
C {lab_pin.sym} 270 430 0 1 {name=l_MNdn_b lab=x}
C {lab_pin.sym} 270 400 0 1 {name=l_MNdn_w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MNen W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l_MNen_g lab=tselb}
C {lab_pin.sym} 520 370 0 1 {name=l_MNen_t lab=x}
C {lab_pin.sym} 520 430 0 1 {name=l_MNen_b lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l_MNen_w lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MPxp W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l_MPxp_g lab=gn}
C {lab_pin.sym} 20 490 0 1 {name=l_MPxp_t lab=rail}
C {lab_pin.sym} 20 550 0 1 {name=l_MPxp_b lab=gp}
C {lab_pin.sym} 20 520 0 1 {name=l_MPxp_w lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 520 0 0 {name=MPxn W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 230 520 0 0 {name=l_MPxn_g lab=gp}
C {lab_pin.sym} 270 490 0 1 {name=l_MPxn_t lab=rail}
C {lab_pin.sym} 270 550 0 1 {name=l_MPxn_b lab=gn}
C {lab_pin.sym} 270 520 0 1 {name=l_MPxn_w lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 400 0 0 {name=MPtp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 400 0 0 {name=l_MPtp_g lab=tselb}
C {lab_pin.sym} 770 370 0 1 {name=l_MPtp_t lab=vdd}
C {lab_pin.sym} 770 430 0 1 {name=l_MPtp_b lab=gp}
C {lab_pin.sym} 770 400 0 1 {name=l_MPtp_w lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPtn W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l_MPtn_g lab=tselb}
C {lab_pin.sym} 1020 370 0 1 {name=l_MPtn_t lab=vdd}
C {lab_pin.sym} 1020 430 0 1 {name=l_MPtn_b lab=gn}
C {lab_pin.sym} 1020 400 0 1 {name=l_MPtn_w lab=vdd}
T {A gate rises only through the cross pMOS, after the other gate has fallen below the rail by a threshold, so the cross-point sits low and both switches conduct during a transition} 0 620 0 0 0.18 0.18 {layer=8}
T {lvt cross pMOS with the well at vdd, because a parked gate goes to vdd. Driver and cross pair scaled with the switch, so the gates cross about when a half-unit's do} 0 680 0 0 0.18 0.18 {layer=8}
T {MNen opens both pull-downs in test mode and MPtp, MPtn pull both gates to vdd} 750 520 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPb W=0.42 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l_MPb_g lab=vss}
C {lab_pin.sym} 1620 370 0 1 {name=l_MPb_t lab=vdd}
C {lab_pin.sym} 1620 430 0 1 {name=l_MPb_b lab=rbias}
C {lab_pin.sym} 1620 400 0 1 {name=l_MPb_w lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 520 0 0 {name=MNrb W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1580 520 0 0 {name=l_MNrb_g lab=rbias}
C {lab_pin.sym} 1620 490 0 1 {name=l_MNrb_t lab=rbias}
C {lab_pin.sym} 1620 550 0 1 {name=l_MNrb_b lab=rref}
C {lab_pin.sym} 1620 520 0 1 {name=l_MNrb_w lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 640 0 0 {name=MPrr W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 640 0 0 {name=l_MPrr_g lab=vss}
C {lab_pin.sym} 1620 610 0 1 {name=l_MPrr_t lab=rref}
C {lab_pin.sym} 1620 670 0 1 {name=l_MPrr_b lab=vss}
C {lab_pin.sym} 1620 640 0 1 {name=l_MPrr_w lab=rref}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1900 520 0 0 {name=MNf W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1880 520 0 0 {name=l_MNf_g lab=rbias}
C {lab_pin.sym} 1920 490 0 1 {name=l_MNf_t lab=vdd}
C {lab_pin.sym} 1920 550 0 1 {name=l_MNf_b lab=rail}
C {lab_pin.sym} 1920 520 0 1 {name=l_MNf_w lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 640 0 0 {name=MPr W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1880 640 0 0 {name=l_MPr_g lab=vss}
C {lab_pin.sym} 1920 610 0 1 {name=l_MPr_t lab=rail}
C {lab_pin.sym} 1920 670 0 1 {name=l_MPr_b lab=vss}
C {lab_pin.sym} 1920 640 0 1 {name=l_MPr_w lab=rail}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 580 0 0 {name=Crail model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2150 550 0 1 {name=l_Crail_t lab=rail}
C {lab_pin.sym} 2150 610 0 1 {name=l_Crail_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 580 0 0 {name=Cbias model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2350 550 0 1 {name=l_Cbias_t lab=rbias}
C {lab_pin.sym} 2350 610 0 1 {name=l_Cbias_b lab=vss}
T {MPrr and MPr copy the switch in their own wells at a higher current density, so rref and the rail track the tail} 1600 740 0 0 0.18 0.18 {layer=8}
T {The native follower MNf runs with its Vgs near zero, so its current rises steeply when a gate edge sags the rail. mult = 1 keeps the rail at each clock edge within 10 mV of static for any data at every corner. Crail keeps the sag after an edge under 70 mV} 1600 790 0 0 0.18 0.18 {layer=8}
T {MPb (about 1 uA) sets the bias through the replica MNrb, MPrr. Cbias holds rbias against the follower's Cgs} 1600 880 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MSp W=0.63 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l_MSp_g lab=gp}
C {lab_pin.sym} 20 970 0 1 {name=l_MSp_t lab=tail}
C {lab_pin.sym} 20 1030 0 1 {name=l_MSp_b lab=outp}
C {lab_pin.sym} 20 1000 0 1 {name=l_MSp_w lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 1000 0 0 {name=MSn W=0.63 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 230 1000 0 0 {name=l_MSn_g lab=gn}
C {lab_pin.sym} 270 970 0 1 {name=l_MSn_t lab=tail}
C {lab_pin.sym} 270 1030 0 1 {name=l_MSn_b lab=outn}
C {lab_pin.sym} 270 1000 0 1 {name=l_MSn_w lab=tail}
T {well tied to the tail. The half-unit's 5 um scaled to 1 LSB, so the tail sits where a half-unit's does} 0 1100 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MT W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l_MT_g lab=tsel}
C {lab_pin.sym} 620 970 0 1 {name=l_MT_t lab=osc}
C {lab_pin.sym} 620 1030 0 1 {name=l_MT_b lab=tail}
C {lab_pin.sym} 620 1000 0 1 {name=l_MT_w lab=vss}
T {shorted tail to tail in the core, so its size only sets the load on the tail} 600 1100 0 0 0.18 0.18 {layer=8}
T {3 fF on each gate, and a tail load scaled down with the current} 1000 1100 0 0 0.18 0.18 {layer=8}
