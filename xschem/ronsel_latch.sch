v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK AND TEST INVERTERS} 0 -300 0 0 0.3 0.3 {}
T {MASTER} 700 -300 0 0 0.3 0.3 {}
T {LOW-SWING SLAVE} 0 300 0 0 0.3 0.3 {}
T {SLAVE RAIL} 1600 300 0 0 0.3 0.3 {}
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
C {devices/code_shown.sym} -300 200 0 0 {name=start only_toplevel=false value=".nodeset v(gn)=0 v(m)=0"}
T {The nodeset starts the slave in the d = 0 state when the operating point converges directly. After gmin stepping the slave can still sit at its metastable point, so a testbench clocks every cell once before it measures.} -300 300 0 0 0.18 0.18 {layer=8}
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
T {minimum inverters. ck sees six gates, about 11 fF} 0 0 0 0 0.18 0.18 {layer=8}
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
T {full swing, minimum size: d is a buf_2 output and has half a period to settle} 950 0 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNckp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l_MNckp_g lab=ck}
C {lab_pin.sym} 20 370 0 1 {name=l_MNckp_t lab=gp}
C {lab_pin.sym} 20 430 0 1 {name=l_MNckp_b lab=zp}
C {lab_pin.sym} 20 400 0 1 {name=l_MNckp_w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNdp W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l_MNdp_g lab=m}
C {lab_pin.sym} 20 490 0 1 {name=l_MNdp_t lab=zp}
C {lab_pin.sym} 20 550 0 1 {name=l_MNdp_b lab=x}
C {lab_pin.sym} 20 520 0 1 {name=l_MNdp_w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 400 0 0 {name=MNckn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 400 0 0 {name=l_MNckn_g lab=ck}
C {lab_pin.sym} 270 370 0 1 {name=l_MNckn_t lab=gn}
C {lab_pin.sym} 270 430 0 1 {name=l_MNckn_b lab=zn}
C {lab_pin.sym} 270 400 0 1 {name=l_MNckn_w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 520 0 0 {name=MNdn W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 520 0 0 {name=l_MNdn_g lab=mb}
C {lab_pin.sym} 270 490 0 1 {name=l_MNdn_t lab=zn}
C {lab_pin.sym} 270 550 0 1 {name=l_MNdn_b lab=x}
C {lab_pin.sym} 270 520 0 1 {name=l_MNdn_w lab=vss}
T {ck on top, so a data change while ck is low cannot share charge onto a switch gate. W = 1 keeps the channel charge that the ck fall leaves on the on gate small} 0 620 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 520 0 0 {name=MNxp W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 520 0 0 {name=l_MNxp_g lab=gn}
C {lab_pin.sym} 520 490 0 1 {name=l_MNxp_t lab=gp}
C {lab_pin.sym} 520 550 0 1 {name=l_MNxp_b lab=x}
C {lab_pin.sym} 520 520 0 1 {name=l_MNxp_w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 520 0 0 {name=MNxn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 520 0 0 {name=l_MNxn_g lab=gp}
C {lab_pin.sym} 770 490 0 1 {name=l_MNxn_t lab=gn}
C {lab_pin.sym} 770 550 0 1 {name=l_MNxn_b lab=x}
C {lab_pin.sym} 770 520 0 1 {name=l_MNxn_w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=MNen W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 520 0 0 {name=l_MNen_g lab=tselb}
C {lab_pin.sym} 1020 490 0 1 {name=l_MNen_t lab=x}
C {lab_pin.sym} 1020 550 0 1 {name=l_MNen_b lab=vss}
C {lab_pin.sym} 1020 520 0 1 {name=l_MNen_w lab=vss}
T {cross nMOS W = 2 hold the on gate at vss after ck falls and bleed off the clock feedthrough} 500 680 0 0 0.18 0.18 {layer=8}
T {MNen opens the slave in test mode. Wide, because it is in series with the pull-down} 500 620 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=MPxp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l_MPxp_g lab=gn}
C {lab_pin.sym} 520 370 0 1 {name=l_MPxp_t lab=rail}
C {lab_pin.sym} 520 430 0 1 {name=l_MPxp_b lab=gp}
C {lab_pin.sym} 520 400 0 1 {name=l_MPxp_w lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 400 0 0 {name=MPxn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 730 400 0 0 {name=l_MPxn_g lab=gp}
C {lab_pin.sym} 770 370 0 1 {name=l_MPxn_t lab=rail}
C {lab_pin.sym} 770 430 0 1 {name=l_MPxn_b lab=gn}
C {lab_pin.sym} 770 400 0 1 {name=l_MPxn_w lab=vdd}
T {lvt with the well at vdd, because a parked gate goes to vdd. Width sets the turn-off edge} 500 300 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPtp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l_MPtp_g lab=tselb}
C {lab_pin.sym} 1020 370 0 1 {name=l_MPtp_t lab=vdd}
C {lab_pin.sym} 1020 430 0 1 {name=l_MPtp_b lab=gp}
C {lab_pin.sym} 1020 400 0 1 {name=l_MPtp_w lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1250 400 0 0 {name=MPtn W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1230 400 0 0 {name=l_MPtn_g lab=tselb}
C {lab_pin.sym} 1270 370 0 1 {name=l_MPtn_t lab=vdd}
C {lab_pin.sym} 1270 430 0 1 {name=l_MPtn_b lab=gn}
C {lab_pin.sym} 1270 400 0 1 {name=l_MPtn_w lab=vdd}
T {test mode pulls both gates to vdd} 1000 300 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPb W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l_MPb_g lab=vss}
C {lab_pin.sym} 1620 370 0 1 {name=l_MPb_t lab=vdd}
C {lab_pin.sym} 1620 430 0 1 {name=l_MPb_b lab=rail}
C {lab_pin.sym} 1620 400 0 1 {name=l_MPb_w lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 520 0 0 {name=MPr W=0.7 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 520 0 0 {name=l_MPr_g lab=vss}
C {lab_pin.sym} 1620 490 0 1 {name=l_MPr_t lab=rail}
C {lab_pin.sym} 1620 550 0 1 {name=l_MPr_b lab=vss}
C {lab_pin.sym} 1620 520 0 1 {name=l_MPr_w lab=rail}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 460 0 0 {name=Crail model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1850 430 0 1 {name=l_Crail_t lab=rail}
C {lab_pin.sym} 1850 490 0 1 {name=l_Crail_b lab=vss}
T {MPr copies the switch in its own well at about four times its current density, so the rail tracks the tail 0.19 to 0.45 V above it. MPb feeds about 5 uA at tt. Crail (200 fF) supplies the charge of a rising gate} 1600 620 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MSp W=5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l_MSp_g lab=gp}
C {lab_pin.sym} 20 970 0 1 {name=l_MSp_t lab=tail}
C {lab_pin.sym} 20 1030 0 1 {name=l_MSp_b lab=outp}
C {lab_pin.sym} 20 1000 0 1 {name=l_MSp_w lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 1000 0 0 {name=MSn W=5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 230 1000 0 0 {name=l_MSn_g lab=gn}
C {lab_pin.sym} 270 970 0 1 {name=l_MSn_t lab=tail}
C {lab_pin.sym} 270 1030 0 1 {name=l_MSn_b lab=outn}
C {lab_pin.sym} 270 1000 0 1 {name=l_MSn_w lab=tail}
T {well tied to the tail. 5 um keeps the tail under 0.85 V at ss_cold with outp at 0.29 V} 0 1100 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MT W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l_MT_g lab=tsel}
C {lab_pin.sym} 620 970 0 1 {name=l_MT_t lab=osc}
C {lab_pin.sym} 620 1030 0 1 {name=l_MT_b lab=tail}
C {lab_pin.sym} 620 1000 0 1 {name=l_MT_w lab=vss}
T {drops 30 mV at 31.4 uA at ss_cold, leaks under 1 nA at ff_hot} 600 1100 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=Cgp model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l_Cgp_t lab=gp}
C {lab_pin.sym} 1000 1030 0 1 {name=l_Cgp_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 1000 0 0 {name=Cgn model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 970 0 1 {name=l_Cgn_t lab=gn}
C {lab_pin.sym} 1150 1030 0 1 {name=l_Cgn_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1000 0 0 {name=Ctail model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 1 {name=l_Ctail_t lab=tail}
C {lab_pin.sym} 1300 1030 0 1 {name=l_Ctail_b lab=vss}
T {3 fF on each gate, 6 fF on the tail} 1000 1100 0 0 0.18 0.18 {layer=8}
