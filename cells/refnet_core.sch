v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=SUMN}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VREF}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=REF_RESET_GN}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=REF_RESET_GP}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=B1_VR_GN}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=B1_VR_GP}
C {ipin.sym} -600 -70 0 0 {name=p12 lab=B1_ZERO_GN}
C {ipin.sym} -600 -40 0 0 {name=p13 lab=B1_ZERO_GP}
C {ipin.sym} -600 -10 0 0 {name=p14 lab=B1_OUT_GN}
C {ipin.sym} -600 20 0 0 {name=p15 lab=B1_OUT_GP}
C {ipin.sym} -600 50 0 0 {name=p16 lab=B2_VR_GN}
C {ipin.sym} -600 80 0 0 {name=p17 lab=B2_VR_GP}
C {ipin.sym} -600 110 0 0 {name=p18 lab=B2_ZERO_GN}
C {ipin.sym} -600 140 0 0 {name=p19 lab=B2_ZERO_GP}
C {ipin.sym} -600 170 0 0 {name=p20 lab=B2_OUT_GN}
C {ipin.sym} -600 200 0 0 {name=p21 lab=B2_OUT_GP}
C {ipin.sym} -600 230 0 0 {name=p22 lab=B34_OUT_GN}
C {ipin.sym} -600 260 0 0 {name=p23 lab=B34_OUT_GP}
C {ipin.sym} -600 290 0 0 {name=p24 lab=T23_SUM_GN}
C {ipin.sym} -600 320 0 0 {name=p25 lab=T23_SUM_GP}
C {ipin.sym} -600 350 0 0 {name=p26 lab=T4_SUM_GN}
C {ipin.sym} -600 380 0 0 {name=p27 lab=T4_SUM_GP}
C {ipin.sym} -600 410 0 0 {name=p28 lab=B34_OUT_INV_GN}
C {ipin.sym} -600 440 0 0 {name=p29 lab=B34_OUT_INV_GP}
C {ipin.sym} -600 470 0 0 {name=p30 lab=T23_SUM_INV_GN}
C {ipin.sym} -600 500 0 0 {name=p31 lab=T23_SUM_INV_GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1p model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=SUMP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b1p}
T {0.5 pF unit, kT/C and leakage} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C2p model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=t2p}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=b2p}
T {0.5 pF unit, kT/C and leakage} 150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C3p model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=t3p}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=b3p}
T {0.5 pF unit, kT/C and leakage} 270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C4p model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=t4p}
C {lab_pin.sym} 360 30 0 0 {name=l8 lab=b4p}
T {0.5 pF unit, kT/C and leakage} 390 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=Mrstpn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=SUMP}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=REF_RESET_GN}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
T {reset, lvt NMOS for charge spread} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=Mrstpp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 240 200 0 0 {name=l14 lab=REF_RESET_GP}
C {lab_pin.sym} 280 230 0 0 {name=l15 lab=SUMP}
C {lab_pin.sym} 280 200 0 0 {name=l16 lab=VDD}
T {reset, lvt NMOS for charge spread} 300 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=Mb1vpn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=b1p}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=B1_VR_GN}
C {lab_pin.sym} 20 350 0 0 {name=l19 lab=VREF}
C {lab_pin.sym} 20 320 0 0 {name=l20 lab=VSS}
T {to +Vr, lvt at 0.9 V} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 320 0 0 {name=Mb1vpp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l21 lab=VREF}
C {lab_pin.sym} 240 320 0 0 {name=l22 lab=B1_VR_GP}
C {lab_pin.sym} 280 350 0 0 {name=l23 lab=b1p}
C {lab_pin.sym} 280 320 0 0 {name=l24 lab=VDD}
T {to +Vr, lvt at 0.9 V} 300 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Mb1zpn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l25 lab=b1p}
C {lab_pin.sym} -20 440 0 0 {name=l26 lab=B1_ZERO_GN}
C {lab_pin.sym} 20 470 0 0 {name=l27 lab=b1n}
C {lab_pin.sym} 20 440 0 0 {name=l28 lab=VSS}
T {zero short} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=Mb1zpp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l29 lab=b1n}
C {lab_pin.sym} 240 440 0 0 {name=l30 lab=B1_ZERO_GP}
C {lab_pin.sym} 280 470 0 0 {name=l31 lab=b1p}
C {lab_pin.sym} 280 440 0 0 {name=l32 lab=VDD}
T {zero short} 300 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 560 0 0 {name=Mb1opn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l33 lab=b1p}
C {lab_pin.sym} -20 560 0 0 {name=l34 lab=B1_OUT_GN}
C {lab_pin.sym} 20 590 0 0 {name=l35 lab=OUTP}
C {lab_pin.sym} 20 560 0 0 {name=l36 lab=VSS}
T {to output, lvt NMOS for resistance spread} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 560 0 0 {name=Mb1opp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 530 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 240 560 0 0 {name=l38 lab=B1_OUT_GP}
C {lab_pin.sym} 280 590 0 0 {name=l39 lab=b1p}
C {lab_pin.sym} 280 560 0 0 {name=l40 lab=VDD}
T {to output, lvt NMOS for resistance spread} 300 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 680 0 0 {name=Mb2vpn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l41 lab=b2p}
C {lab_pin.sym} -20 680 0 0 {name=l42 lab=B2_VR_GN}
C {lab_pin.sym} 20 710 0 0 {name=l43 lab=VREF}
C {lab_pin.sym} 20 680 0 0 {name=l44 lab=VSS}
T {to +Vr, lvt at 0.9 V} 40 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 680 0 0 {name=Mb2vpp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 650 0 0 {name=l45 lab=VREF}
C {lab_pin.sym} 240 680 0 0 {name=l46 lab=B2_VR_GP}
C {lab_pin.sym} 280 710 0 0 {name=l47 lab=b2p}
C {lab_pin.sym} 280 680 0 0 {name=l48 lab=VDD}
T {to +Vr, lvt at 0.9 V} 300 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mb2zpn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=b2p}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=B2_ZERO_GN}
C {lab_pin.sym} 20 830 0 0 {name=l51 lab=b2n}
C {lab_pin.sym} 20 800 0 0 {name=l52 lab=VSS}
T {zero short} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=Mb2zpp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l53 lab=b2n}
C {lab_pin.sym} 240 800 0 0 {name=l54 lab=B2_ZERO_GP}
C {lab_pin.sym} 280 830 0 0 {name=l55 lab=b2p}
C {lab_pin.sym} 280 800 0 0 {name=l56 lab=VDD}
T {zero short} 300 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 920 0 0 {name=Mb2opn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l57 lab=b2p}
C {lab_pin.sym} -20 920 0 0 {name=l58 lab=B2_OUT_GN}
C {lab_pin.sym} 20 950 0 0 {name=l59 lab=OUTP}
C {lab_pin.sym} 20 920 0 0 {name=l60 lab=VSS}
T {to output, lvt NMOS for resistance spread} 40 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 920 0 0 {name=Mb2opp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 890 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 240 920 0 0 {name=l62 lab=B2_OUT_GP}
C {lab_pin.sym} 280 950 0 0 {name=l63 lab=b2p}
C {lab_pin.sym} 280 920 0 0 {name=l64 lab=VDD}
T {to output, lvt NMOS for resistance spread} 300 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=Mb3zpn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l65 lab=b3p}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=B34_OUT_INV_GN}
C {lab_pin.sym} 20 1070 0 0 {name=l67 lab=b3n}
C {lab_pin.sym} 20 1040 0 0 {name=l68 lab=VSS}
T {zero short} 40 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1040 0 0 {name=Mb3zpp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l69 lab=b3n}
C {lab_pin.sym} 240 1040 0 0 {name=l70 lab=B34_OUT_INV_GP}
C {lab_pin.sym} 280 1070 0 0 {name=l71 lab=b3p}
C {lab_pin.sym} 280 1040 0 0 {name=l72 lab=VDD}
T {zero short} 300 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1160 0 0 {name=Mb3opn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l73 lab=b3p}
C {lab_pin.sym} -20 1160 0 0 {name=l74 lab=B34_OUT_GN}
C {lab_pin.sym} 20 1190 0 0 {name=l75 lab=OUTP}
C {lab_pin.sym} 20 1160 0 0 {name=l76 lab=VSS}
T {to output, lvt NMOS for resistance spread} 40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1160 0 0 {name=Mb3opp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1130 0 0 {name=l77 lab=OUTP}
C {lab_pin.sym} 240 1160 0 0 {name=l78 lab=B34_OUT_GP}
C {lab_pin.sym} 280 1190 0 0 {name=l79 lab=b3p}
C {lab_pin.sym} 280 1160 0 0 {name=l80 lab=VDD}
T {to output, lvt NMOS for resistance spread} 300 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=Mb4zpn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l81 lab=b4p}
C {lab_pin.sym} -20 1280 0 0 {name=l82 lab=B34_OUT_INV_GN}
C {lab_pin.sym} 20 1310 0 0 {name=l83 lab=b4n}
C {lab_pin.sym} 20 1280 0 0 {name=l84 lab=VSS}
T {zero short} 40 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1280 0 0 {name=Mb4zpp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1250 0 0 {name=l85 lab=b4n}
C {lab_pin.sym} 240 1280 0 0 {name=l86 lab=B34_OUT_INV_GP}
C {lab_pin.sym} 280 1310 0 0 {name=l87 lab=b4p}
C {lab_pin.sym} 280 1280 0 0 {name=l88 lab=VDD}
T {zero short} 300 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=Mb4opn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l89 lab=b4p}
C {lab_pin.sym} -20 1400 0 0 {name=l90 lab=B34_OUT_GN}
C {lab_pin.sym} 20 1430 0 0 {name=l91 lab=OUTP}
C {lab_pin.sym} 20 1400 0 0 {name=l92 lab=VSS}
T {to output, lvt NMOS for resistance spread} 40 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1400 0 0 {name=Mb4opp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l93 lab=OUTP}
C {lab_pin.sym} 240 1400 0 0 {name=l94 lab=B34_OUT_GP}
C {lab_pin.sym} 280 1430 0 0 {name=l95 lab=b4p}
C {lab_pin.sym} 280 1400 0 0 {name=l96 lab=VDD}
T {to output, lvt NMOS for resistance spread} 300 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1520 0 0 {name=Mt2spn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1490 0 0 {name=l97 lab=t2p}
C {lab_pin.sym} -20 1520 0 0 {name=l98 lab=T23_SUM_GN}
C {lab_pin.sym} 20 1550 0 0 {name=l99 lab=SUMP}
C {lab_pin.sym} 20 1520 0 0 {name=l100 lab=VSS}
T {top, lvt NMOS for charge spread} 40 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1520 0 0 {name=Mt2spp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1490 0 0 {name=l101 lab=SUMP}
C {lab_pin.sym} 240 1520 0 0 {name=l102 lab=T23_SUM_GP}
C {lab_pin.sym} 280 1550 0 0 {name=l103 lab=t2p}
C {lab_pin.sym} 280 1520 0 0 {name=l104 lab=VDD}
T {top, lvt NMOS for charge spread} 300 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1640 0 0 {name=Mt3spn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=l105 lab=t3p}
C {lab_pin.sym} -20 1640 0 0 {name=l106 lab=T23_SUM_GN}
C {lab_pin.sym} 20 1670 0 0 {name=l107 lab=SUMP}
C {lab_pin.sym} 20 1640 0 0 {name=l108 lab=VSS}
T {top, lvt NMOS for charge spread} 40 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1640 0 0 {name=Mt3spp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1610 0 0 {name=l109 lab=SUMP}
C {lab_pin.sym} 240 1640 0 0 {name=l110 lab=T23_SUM_GP}
C {lab_pin.sym} 280 1670 0 0 {name=l111 lab=t3p}
C {lab_pin.sym} 280 1640 0 0 {name=l112 lab=VDD}
T {top, lvt NMOS for charge spread} 300 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1760 0 0 {name=Mt34pn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l113 lab=t3p}
C {lab_pin.sym} -20 1760 0 0 {name=l114 lab=T23_SUM_INV_GN}
C {lab_pin.sym} 20 1790 0 0 {name=l115 lab=t4p}
C {lab_pin.sym} 20 1760 0 0 {name=l116 lab=VSS}
T {C3 top to C4 top, lvt NMOS} 40 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1760 0 0 {name=Mt34pp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1730 0 0 {name=l117 lab=t4p}
C {lab_pin.sym} 240 1760 0 0 {name=l118 lab=T23_SUM_INV_GP}
C {lab_pin.sym} 280 1790 0 0 {name=l119 lab=t3p}
C {lab_pin.sym} 280 1760 0 0 {name=l120 lab=VDD}
T {C3 top to C4 top, lvt NMOS} 300 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1880 0 0 {name=Mt4spn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l121 lab=t4p}
C {lab_pin.sym} -20 1880 0 0 {name=l122 lab=T4_SUM_GN}
C {lab_pin.sym} 20 1910 0 0 {name=l123 lab=SUMP}
C {lab_pin.sym} 20 1880 0 0 {name=l124 lab=VSS}
T {top, lvt NMOS for charge spread} 40 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1880 0 0 {name=Mt4spp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1850 0 0 {name=l125 lab=SUMP}
C {lab_pin.sym} 240 1880 0 0 {name=l126 lab=T4_SUM_GP}
C {lab_pin.sym} 280 1910 0 0 {name=l127 lab=t4p}
C {lab_pin.sym} 280 1880 0 0 {name=l128 lab=VDD}
T {top, lvt NMOS for charge spread} 300 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1n model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l129 lab=SUMN}
C {lab_pin.sym} 1600 30 0 0 {name=l130 lab=b1n}
T {0.5 pF unit, kT/C and leakage} 1630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 0 0 0 {name=C2n model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l131 lab=t2n}
C {lab_pin.sym} 1720 30 0 0 {name=l132 lab=b2n}
T {0.5 pF unit, kT/C and leakage} 1750 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 0 0 0 {name=C3n model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l133 lab=t3n}
C {lab_pin.sym} 1840 30 0 0 {name=l134 lab=b3n}
T {0.5 pF unit, kT/C and leakage} 1870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 0 0 0 {name=C4n model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 -30 0 0 {name=l135 lab=t4n}
C {lab_pin.sym} 1960 30 0 0 {name=l136 lab=b4n}
T {0.5 pF unit, kT/C and leakage} 1990 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=Mrstnn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l137 lab=SUMN}
C {lab_pin.sym} 1580 200 0 0 {name=l138 lab=REF_RESET_GN}
C {lab_pin.sym} 1620 230 0 0 {name=l139 lab=OUTN}
C {lab_pin.sym} 1620 200 0 0 {name=l140 lab=VSS}
T {reset, lvt NMOS for charge spread} 1640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 200 0 0 {name=Mrstnp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 170 0 0 {name=l141 lab=OUTN}
C {lab_pin.sym} 1840 200 0 0 {name=l142 lab=REF_RESET_GP}
C {lab_pin.sym} 1880 230 0 0 {name=l143 lab=SUMN}
C {lab_pin.sym} 1880 200 0 0 {name=l144 lab=VDD}
T {reset, lvt NMOS for charge spread} 1900 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=Mb1vnn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l145 lab=b1n}
C {lab_pin.sym} 1580 320 0 0 {name=l146 lab=B1_VR_GN}
C {lab_pin.sym} 1620 350 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1620 320 0 0 {name=l148 lab=VSS}
T {to +Vr, lvt at 0.9 V} 1640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 320 0 0 {name=Mb1vnp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 290 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 1840 320 0 0 {name=l150 lab=B1_VR_GP}
C {lab_pin.sym} 1880 350 0 0 {name=l151 lab=b1n}
C {lab_pin.sym} 1880 320 0 0 {name=l152 lab=VDD}
T {to +Vr, lvt at 0.9 V} 1900 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 440 0 0 {name=Mb1onn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 410 0 0 {name=l153 lab=b1n}
C {lab_pin.sym} 1580 440 0 0 {name=l154 lab=B1_OUT_GN}
C {lab_pin.sym} 1620 470 0 0 {name=l155 lab=OUTN}
C {lab_pin.sym} 1620 440 0 0 {name=l156 lab=VSS}
T {to output, lvt NMOS for resistance spread} 1640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 440 0 0 {name=Mb1onp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 410 0 0 {name=l157 lab=OUTN}
C {lab_pin.sym} 1840 440 0 0 {name=l158 lab=B1_OUT_GP}
C {lab_pin.sym} 1880 470 0 0 {name=l159 lab=b1n}
C {lab_pin.sym} 1880 440 0 0 {name=l160 lab=VDD}
T {to output, lvt NMOS for resistance spread} 1900 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 560 0 0 {name=Mb2vnn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 0 {name=l161 lab=b2n}
C {lab_pin.sym} 1580 560 0 0 {name=l162 lab=B2_VR_GN}
C {lab_pin.sym} 1620 590 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1620 560 0 0 {name=l164 lab=VSS}
T {to +Vr, lvt at 0.9 V} 1640 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 560 0 0 {name=Mb2vnp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 530 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 1840 560 0 0 {name=l166 lab=B2_VR_GP}
C {lab_pin.sym} 1880 590 0 0 {name=l167 lab=b2n}
C {lab_pin.sym} 1880 560 0 0 {name=l168 lab=VDD}
T {to +Vr, lvt at 0.9 V} 1900 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 680 0 0 {name=Mb2onn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 650 0 0 {name=l169 lab=b2n}
C {lab_pin.sym} 1580 680 0 0 {name=l170 lab=B2_OUT_GN}
C {lab_pin.sym} 1620 710 0 0 {name=l171 lab=OUTN}
C {lab_pin.sym} 1620 680 0 0 {name=l172 lab=VSS}
T {to output, lvt NMOS for resistance spread} 1640 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 680 0 0 {name=Mb2onp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 650 0 0 {name=l173 lab=OUTN}
C {lab_pin.sym} 1840 680 0 0 {name=l174 lab=B2_OUT_GP}
C {lab_pin.sym} 1880 710 0 0 {name=l175 lab=b2n}
C {lab_pin.sym} 1880 680 0 0 {name=l176 lab=VDD}
T {to output, lvt NMOS for resistance spread} 1900 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 800 0 0 {name=Mb3onn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l177 lab=b3n}
C {lab_pin.sym} 1580 800 0 0 {name=l178 lab=B34_OUT_GN}
C {lab_pin.sym} 1620 830 0 0 {name=l179 lab=OUTN}
C {lab_pin.sym} 1620 800 0 0 {name=l180 lab=VSS}
T {to output, lvt NMOS for resistance spread} 1640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 800 0 0 {name=Mb3onp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 770 0 0 {name=l181 lab=OUTN}
C {lab_pin.sym} 1840 800 0 0 {name=l182 lab=B34_OUT_GP}
C {lab_pin.sym} 1880 830 0 0 {name=l183 lab=b3n}
C {lab_pin.sym} 1880 800 0 0 {name=l184 lab=VDD}
T {to output, lvt NMOS for resistance spread} 1900 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 920 0 0 {name=Mb4onn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 890 0 0 {name=l185 lab=b4n}
C {lab_pin.sym} 1580 920 0 0 {name=l186 lab=B34_OUT_GN}
C {lab_pin.sym} 1620 950 0 0 {name=l187 lab=OUTN}
C {lab_pin.sym} 1620 920 0 0 {name=l188 lab=VSS}
T {to output, lvt NMOS for resistance spread} 1640 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 920 0 0 {name=Mb4onp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 890 0 0 {name=l189 lab=OUTN}
C {lab_pin.sym} 1840 920 0 0 {name=l190 lab=B34_OUT_GP}
C {lab_pin.sym} 1880 950 0 0 {name=l191 lab=b4n}
C {lab_pin.sym} 1880 920 0 0 {name=l192 lab=VDD}
T {to output, lvt NMOS for resistance spread} 1900 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1040 0 0 {name=Mt2snn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l193 lab=t2n}
C {lab_pin.sym} 1580 1040 0 0 {name=l194 lab=T23_SUM_GN}
C {lab_pin.sym} 1620 1070 0 0 {name=l195 lab=SUMN}
C {lab_pin.sym} 1620 1040 0 0 {name=l196 lab=VSS}
T {top, lvt NMOS for charge spread} 1640 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1040 0 0 {name=Mt2snp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 1010 0 0 {name=l197 lab=SUMN}
C {lab_pin.sym} 1840 1040 0 0 {name=l198 lab=T23_SUM_GP}
C {lab_pin.sym} 1880 1070 0 0 {name=l199 lab=t2n}
C {lab_pin.sym} 1880 1040 0 0 {name=l200 lab=VDD}
T {top, lvt NMOS for charge spread} 1900 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1160 0 0 {name=Mt3snn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1130 0 0 {name=l201 lab=t3n}
C {lab_pin.sym} 1580 1160 0 0 {name=l202 lab=T23_SUM_GN}
C {lab_pin.sym} 1620 1190 0 0 {name=l203 lab=SUMN}
C {lab_pin.sym} 1620 1160 0 0 {name=l204 lab=VSS}
T {top, lvt NMOS for charge spread} 1640 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1160 0 0 {name=Mt3snp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 1130 0 0 {name=l205 lab=SUMN}
C {lab_pin.sym} 1840 1160 0 0 {name=l206 lab=T23_SUM_GP}
C {lab_pin.sym} 1880 1190 0 0 {name=l207 lab=t3n}
C {lab_pin.sym} 1880 1160 0 0 {name=l208 lab=VDD}
T {top, lvt NMOS for charge spread} 1900 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1280 0 0 {name=Mt34nn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1250 0 0 {name=l209 lab=t3n}
C {lab_pin.sym} 1580 1280 0 0 {name=l210 lab=T23_SUM_INV_GN}
C {lab_pin.sym} 1620 1310 0 0 {name=l211 lab=t4n}
C {lab_pin.sym} 1620 1280 0 0 {name=l212 lab=VSS}
T {C3 top to C4 top, lvt NMOS} 1640 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1280 0 0 {name=Mt34np L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 1250 0 0 {name=l213 lab=t4n}
C {lab_pin.sym} 1840 1280 0 0 {name=l214 lab=T23_SUM_INV_GP}
C {lab_pin.sym} 1880 1310 0 0 {name=l215 lab=t3n}
C {lab_pin.sym} 1880 1280 0 0 {name=l216 lab=VDD}
T {C3 top to C4 top, lvt NMOS} 1900 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1400 0 0 {name=Mt4snn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l217 lab=t4n}
C {lab_pin.sym} 1580 1400 0 0 {name=l218 lab=T4_SUM_GN}
C {lab_pin.sym} 1620 1430 0 0 {name=l219 lab=SUMN}
C {lab_pin.sym} 1620 1400 0 0 {name=l220 lab=VSS}
T {top, lvt NMOS for charge spread} 1640 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1400 0 0 {name=Mt4snp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 1370 0 0 {name=l221 lab=SUMN}
C {lab_pin.sym} 1840 1400 0 0 {name=l222 lab=T4_SUM_GP}
C {lab_pin.sym} 1880 1430 0 0 {name=l223 lab=t4n}
C {lab_pin.sym} 1880 1400 0 0 {name=l224 lab=VDD}
T {top, lvt NMOS for charge spread} 1900 1390 0 0 0.2 0.2 {}
T {Generated by cells/switch_cells.py. Edit the script, not this sheet.} -600 -560 0 0 0.4 0.4 {}
