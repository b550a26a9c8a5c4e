v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VINP}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VINN}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=REFP}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=REFN}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=SUMP}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=SUMN}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=OUTP}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=OUTN}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=S_IN}
C {ipin.sym} -600 -70 0 0 {name=p12 lab=S_ZERO}
C {ipin.sym} -600 -40 0 0 {name=p13 lab=S_DIR}
C {ipin.sym} -600 -10 0 0 {name=p14 lab=S_CROSS}
C {ipin.sym} -600 20 0 0 {name=p15 lab=S_UG}
C {ipin.sym} -600 50 0 0 {name=p16 lab=S_CF}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS_IN_d1p L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=S_IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=S_IN_d1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {L=2 for on delay} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MS_IN_d1n L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l5 lab=S_IN_d1}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=S_IN}
C {lab_pin.sym} 20 110 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l8 lab=VSS}
T {L=2 for on delay} 40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MS_IN_d2p L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l10 lab=S_IN_d1}
C {lab_pin.sym} 280 30 0 0 {name=l11 lab=S_IN_d2}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=VDD}
T {L=2 for on delay} 300 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 80 0 0 {name=MS_IN_d2n L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 50 0 0 {name=l13 lab=S_IN_d2}
C {lab_pin.sym} 240 80 0 0 {name=l14 lab=S_IN_d1}
C {lab_pin.sym} 280 110 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 280 80 0 0 {name=l16 lab=VSS}
T {L=2 for on delay} 300 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MS_IN_ap L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l18 lab=S_IN}
C {lab_pin.sym} 540 30 0 0 {name=l19 lab=S_IN_gp}
C {lab_pin.sym} 540 0 0 0 {name=l20 lab=VDD}
T {nand, fast off} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MS_IN_bp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=S_IN_d2}
C {lab_pin.sym} 800 30 0 0 {name=l23 lab=S_IN_gp}
C {lab_pin.sym} 800 0 0 0 {name=l24 lab=VDD}
T {nand, fast off} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 80 0 0 {name=MS_IN_an L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 50 0 0 {name=l25 lab=S_IN_gp}
C {lab_pin.sym} 500 80 0 0 {name=l26 lab=S_IN}
C {lab_pin.sym} 540 110 0 0 {name=l27 lab=S_IN_nand}
C {lab_pin.sym} 540 80 0 0 {name=l28 lab=VSS}
T {nand, fast off} 560 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 80 0 0 {name=MS_IN_bn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 50 0 0 {name=l29 lab=S_IN_nand}
C {lab_pin.sym} 760 80 0 0 {name=l30 lab=S_IN_d2}
C {lab_pin.sym} 800 110 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 800 80 0 0 {name=l32 lab=VSS}
T {nand, fast off} 820 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MS_IN_op L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l34 lab=S_IN_gp}
C {lab_pin.sym} 1060 30 0 0 {name=l35 lab=S_IN_gn}
C {lab_pin.sym} 1060 0 0 0 {name=l36 lab=VDD}
T {drives NMOS gates} 1080 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 80 0 0 {name=MS_IN_on L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 50 0 0 {name=l37 lab=S_IN_gn}
C {lab_pin.sym} 1020 80 0 0 {name=l38 lab=S_IN_gp}
C {lab_pin.sym} 1060 110 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1060 80 0 0 {name=l40 lab=VSS}
T {drives NMOS gates} 1080 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MS_ZERO_d1p L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=S_ZERO}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=S_ZERO_d1}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=VDD}
T {L=2 for on delay} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MS_ZERO_d1n L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l45 lab=S_ZERO_d1}
C {lab_pin.sym} -20 280 0 0 {name=l46 lab=S_ZERO}
C {lab_pin.sym} 20 310 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 280 0 0 {name=l48 lab=VSS}
T {L=2 for on delay} 40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MS_ZERO_d2p L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 240 200 0 0 {name=l50 lab=S_ZERO_d1}
C {lab_pin.sym} 280 230 0 0 {name=l51 lab=S_ZERO_d2}
C {lab_pin.sym} 280 200 0 0 {name=l52 lab=VDD}
T {L=2 for on delay} 300 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=MS_ZERO_d2n L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l53 lab=S_ZERO_d2}
C {lab_pin.sym} 240 280 0 0 {name=l54 lab=S_ZERO_d1}
C {lab_pin.sym} 280 310 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 280 280 0 0 {name=l56 lab=VSS}
T {L=2 for on delay} 300 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MS_ZERO_ap L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 500 200 0 0 {name=l58 lab=S_ZERO}
C {lab_pin.sym} 540 230 0 0 {name=l59 lab=S_ZERO_gp}
C {lab_pin.sym} 540 200 0 0 {name=l60 lab=VDD}
T {nand, fast off} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MS_ZERO_bp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 760 200 0 0 {name=l62 lab=S_ZERO_d2}
C {lab_pin.sym} 800 230 0 0 {name=l63 lab=S_ZERO_gp}
C {lab_pin.sym} 800 200 0 0 {name=l64 lab=VDD}
T {nand, fast off} 820 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 280 0 0 {name=MS_ZERO_an L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 250 0 0 {name=l65 lab=S_ZERO_gp}
C {lab_pin.sym} 500 280 0 0 {name=l66 lab=S_ZERO}
C {lab_pin.sym} 540 310 0 0 {name=l67 lab=S_ZERO_nand}
C {lab_pin.sym} 540 280 0 0 {name=l68 lab=VSS}
T {nand, fast off} 560 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 280 0 0 {name=MS_ZERO_bn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 250 0 0 {name=l69 lab=S_ZERO_nand}
C {lab_pin.sym} 760 280 0 0 {name=l70 lab=S_ZERO_d2}
C {lab_pin.sym} 800 310 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 800 280 0 0 {name=l72 lab=VSS}
T {nand, fast off} 820 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MS_ZERO_op L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l74 lab=S_ZERO_gp}
C {lab_pin.sym} 1060 230 0 0 {name=l75 lab=S_ZERO_gn}
C {lab_pin.sym} 1060 200 0 0 {name=l76 lab=VDD}
T {drives NMOS gates} 1080 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 280 0 0 {name=MS_ZERO_on L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 250 0 0 {name=l77 lab=S_ZERO_gn}
C {lab_pin.sym} 1020 280 0 0 {name=l78 lab=S_ZERO_gp}
C {lab_pin.sym} 1060 310 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1060 280 0 0 {name=l80 lab=VSS}
T {drives NMOS gates} 1080 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MS_DIR_d1p L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=S_DIR}
C {lab_pin.sym} 20 430 0 0 {name=l83 lab=S_DIR_d1}
C {lab_pin.sym} 20 400 0 0 {name=l84 lab=VDD}
T {L=2 for on delay} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MS_DIR_d1n L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l85 lab=S_DIR_d1}
C {lab_pin.sym} -20 480 0 0 {name=l86 lab=S_DIR}
C {lab_pin.sym} 20 510 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l88 lab=VSS}
T {L=2 for on delay} 40 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MS_DIR_d2p L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 240 400 0 0 {name=l90 lab=S_DIR_d1}
C {lab_pin.sym} 280 430 0 0 {name=l91 lab=S_DIR_d2}
C {lab_pin.sym} 280 400 0 0 {name=l92 lab=VDD}
T {L=2 for on delay} 300 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=MS_DIR_d2n L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l93 lab=S_DIR_d2}
C {lab_pin.sym} 240 480 0 0 {name=l94 lab=S_DIR_d1}
C {lab_pin.sym} 280 510 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 280 480 0 0 {name=l96 lab=VSS}
T {L=2 for on delay} 300 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MS_DIR_ap L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 500 400 0 0 {name=l98 lab=S_DIR}
C {lab_pin.sym} 540 430 0 0 {name=l99 lab=S_DIR_gp}
C {lab_pin.sym} 540 400 0 0 {name=l100 lab=VDD}
T {nand, fast off} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MS_DIR_bp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 760 400 0 0 {name=l102 lab=S_DIR_d2}
C {lab_pin.sym} 800 430 0 0 {name=l103 lab=S_DIR_gp}
C {lab_pin.sym} 800 400 0 0 {name=l104 lab=VDD}
T {nand, fast off} 820 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=MS_DIR_an L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l105 lab=S_DIR_gp}
C {lab_pin.sym} 500 480 0 0 {name=l106 lab=S_DIR}
C {lab_pin.sym} 540 510 0 0 {name=l107 lab=S_DIR_nand}
C {lab_pin.sym} 540 480 0 0 {name=l108 lab=VSS}
T {nand, fast off} 560 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=MS_DIR_bn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l109 lab=S_DIR_nand}
C {lab_pin.sym} 760 480 0 0 {name=l110 lab=S_DIR_d2}
C {lab_pin.sym} 800 510 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 800 480 0 0 {name=l112 lab=VSS}
T {nand, fast off} 820 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MS_DIR_op L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l114 lab=S_DIR_gp}
C {lab_pin.sym} 1060 430 0 0 {name=l115 lab=S_DIR_gn}
C {lab_pin.sym} 1060 400 0 0 {name=l116 lab=VDD}
T {drives NMOS gates} 1080 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=MS_DIR_on L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l117 lab=S_DIR_gn}
C {lab_pin.sym} 1020 480 0 0 {name=l118 lab=S_DIR_gp}
C {lab_pin.sym} 1060 510 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1060 480 0 0 {name=l120 lab=VSS}
T {drives NMOS gates} 1080 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MS_CROSS_d1p L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l122 lab=S_CROSS}
C {lab_pin.sym} 20 630 0 0 {name=l123 lab=S_CROSS_d1}
C {lab_pin.sym} 20 600 0 0 {name=l124 lab=VDD}
T {L=2 for on delay} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=MS_CROSS_d1n L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l125 lab=S_CROSS_d1}
C {lab_pin.sym} -20 680 0 0 {name=l126 lab=S_CROSS}
C {lab_pin.sym} 20 710 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 20 680 0 0 {name=l128 lab=VSS}
T {L=2 for on delay} 40 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MS_CROSS_d2p L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 240 600 0 0 {name=l130 lab=S_CROSS_d1}
C {lab_pin.sym} 280 630 0 0 {name=l131 lab=S_CROSS_d2}
C {lab_pin.sym} 280 600 0 0 {name=l132 lab=VDD}
T {L=2 for on delay} 300 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 680 0 0 {name=MS_CROSS_d2n L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 650 0 0 {name=l133 lab=S_CROSS_d2}
C {lab_pin.sym} 240 680 0 0 {name=l134 lab=S_CROSS_d1}
C {lab_pin.sym} 280 710 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 280 680 0 0 {name=l136 lab=VSS}
T {L=2 for on delay} 300 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MS_CROSS_ap L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 500 600 0 0 {name=l138 lab=S_CROSS}
C {lab_pin.sym} 540 630 0 0 {name=l139 lab=S_CROSS_gp}
C {lab_pin.sym} 540 600 0 0 {name=l140 lab=VDD}
T {nand, fast off} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MS_CROSS_bp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 760 600 0 0 {name=l142 lab=S_CROSS_d2}
C {lab_pin.sym} 800 630 0 0 {name=l143 lab=S_CROSS_gp}
C {lab_pin.sym} 800 600 0 0 {name=l144 lab=VDD}
T {nand, fast off} 820 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 680 0 0 {name=MS_CROSS_an L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 650 0 0 {name=l145 lab=S_CROSS_gp}
C {lab_pin.sym} 500 680 0 0 {name=l146 lab=S_CROSS}
C {lab_pin.sym} 540 710 0 0 {name=l147 lab=S_CROSS_nand}
C {lab_pin.sym} 540 680 0 0 {name=l148 lab=VSS}
T {nand, fast off} 560 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 680 0 0 {name=MS_CROSS_bn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 650 0 0 {name=l149 lab=S_CROSS_nand}
C {lab_pin.sym} 760 680 0 0 {name=l150 lab=S_CROSS_d2}
C {lab_pin.sym} 800 710 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 800 680 0 0 {name=l152 lab=VSS}
T {nand, fast off} 820 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MS_CROSS_op L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1020 600 0 0 {name=l154 lab=S_CROSS_gp}
C {lab_pin.sym} 1060 630 0 0 {name=l155 lab=S_CROSS_gn}
C {lab_pin.sym} 1060 600 0 0 {name=l156 lab=VDD}
T {drives NMOS gates} 1080 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 680 0 0 {name=MS_CROSS_on L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 650 0 0 {name=l157 lab=S_CROSS_gn}
C {lab_pin.sym} 1020 680 0 0 {name=l158 lab=S_CROSS_gp}
C {lab_pin.sym} 1060 710 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1060 680 0 0 {name=l160 lab=VSS}
T {drives NMOS gates} 1080 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MS_UG_d1p L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l162 lab=S_UG}
C {lab_pin.sym} 20 830 0 0 {name=l163 lab=S_UG_d1}
C {lab_pin.sym} 20 800 0 0 {name=l164 lab=VDD}
T {L=2 for on delay} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MS_UG_d1n L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l165 lab=S_UG_d1}
C {lab_pin.sym} -20 880 0 0 {name=l166 lab=S_UG}
C {lab_pin.sym} 20 910 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 20 880 0 0 {name=l168 lab=VSS}
T {L=2 for on delay} 40 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MS_UG_d2p L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 240 800 0 0 {name=l170 lab=S_UG_d1}
C {lab_pin.sym} 280 830 0 0 {name=l171 lab=S_UG_d2}
C {lab_pin.sym} 280 800 0 0 {name=l172 lab=VDD}
T {L=2 for on delay} 300 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 880 0 0 {name=MS_UG_d2n L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l173 lab=S_UG_d2}
C {lab_pin.sym} 240 880 0 0 {name=l174 lab=S_UG_d1}
C {lab_pin.sym} 280 910 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 280 880 0 0 {name=l176 lab=VSS}
T {L=2 for on delay} 300 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MS_UG_ap L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 500 800 0 0 {name=l178 lab=S_UG}
C {lab_pin.sym} 540 830 0 0 {name=l179 lab=S_UG_gp}
C {lab_pin.sym} 540 800 0 0 {name=l180 lab=VDD}
T {nand, fast off} 560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=MS_UG_bp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 760 800 0 0 {name=l182 lab=S_UG_d2}
C {lab_pin.sym} 800 830 0 0 {name=l183 lab=S_UG_gp}
C {lab_pin.sym} 800 800 0 0 {name=l184 lab=VDD}
T {nand, fast off} 820 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=MS_UG_an L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l185 lab=S_UG_gp}
C {lab_pin.sym} 500 880 0 0 {name=l186 lab=S_UG}
C {lab_pin.sym} 540 910 0 0 {name=l187 lab=S_UG_nand}
C {lab_pin.sym} 540 880 0 0 {name=l188 lab=VSS}
T {nand, fast off} 560 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 880 0 0 {name=MS_UG_bn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 850 0 0 {name=l189 lab=S_UG_nand}
C {lab_pin.sym} 760 880 0 0 {name=l190 lab=S_UG_d2}
C {lab_pin.sym} 800 910 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 800 880 0 0 {name=l192 lab=VSS}
T {nand, fast off} 820 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=MS_UG_op L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 1020 800 0 0 {name=l194 lab=S_UG_gp}
C {lab_pin.sym} 1060 830 0 0 {name=l195 lab=S_UG_gn}
C {lab_pin.sym} 1060 800 0 0 {name=l196 lab=VDD}
T {drives NMOS gates} 1080 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=MS_UG_on L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l197 lab=S_UG_gn}
C {lab_pin.sym} 1020 880 0 0 {name=l198 lab=S_UG_gp}
C {lab_pin.sym} 1060 910 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1060 880 0 0 {name=l200 lab=VSS}
T {drives NMOS gates} 1080 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MS_CF_d1p L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l202 lab=S_CF}
C {lab_pin.sym} 20 1030 0 0 {name=l203 lab=S_CF_d1}
C {lab_pin.sym} 20 1000 0 0 {name=l204 lab=VDD}
T {L=2 for on delay} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=MS_CF_d1n L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l205 lab=S_CF_d1}
C {lab_pin.sym} -20 1080 0 0 {name=l206 lab=S_CF}
C {lab_pin.sym} 20 1110 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 20 1080 0 0 {name=l208 lab=VSS}
T {L=2 for on delay} 40 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=MS_CF_d2p L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 240 1000 0 0 {name=l210 lab=S_CF_d1}
C {lab_pin.sym} 280 1030 0 0 {name=l211 lab=S_CF_d2}
C {lab_pin.sym} 280 1000 0 0 {name=l212 lab=VDD}
T {L=2 for on delay} 300 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1080 0 0 {name=MS_CF_d2n L=2.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1050 0 0 {name=l213 lab=S_CF_d2}
C {lab_pin.sym} 240 1080 0 0 {name=l214 lab=S_CF_d1}
C {lab_pin.sym} 280 1110 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 280 1080 0 0 {name=l216 lab=VSS}
T {L=2 for on delay} 300 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MS_CF_ap L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 500 1000 0 0 {name=l218 lab=S_CF}
C {lab_pin.sym} 540 1030 0 0 {name=l219 lab=S_CF_gp}
C {lab_pin.sym} 540 1000 0 0 {name=l220 lab=VDD}
T {nand, fast off} 560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1000 0 0 {name=MS_CF_bp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 760 1000 0 0 {name=l222 lab=S_CF_d2}
C {lab_pin.sym} 800 1030 0 0 {name=l223 lab=S_CF_gp}
C {lab_pin.sym} 800 1000 0 0 {name=l224 lab=VDD}
T {nand, fast off} 820 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1080 0 0 {name=MS_CF_an L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1050 0 0 {name=l225 lab=S_CF_gp}
C {lab_pin.sym} 500 1080 0 0 {name=l226 lab=S_CF}
C {lab_pin.sym} 540 1110 0 0 {name=l227 lab=S_CF_nand}
C {lab_pin.sym} 540 1080 0 0 {name=l228 lab=VSS}
T {nand, fast off} 560 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1080 0 0 {name=MS_CF_bn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1050 0 0 {name=l229 lab=S_CF_nand}
C {lab_pin.sym} 760 1080 0 0 {name=l230 lab=S_CF_d2}
C {lab_pin.sym} 800 1110 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 800 1080 0 0 {name=l232 lab=VSS}
T {nand, fast off} 820 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MS_CF_op L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 1020 1000 0 0 {name=l234 lab=S_CF_gp}
C {lab_pin.sym} 1060 1030 0 0 {name=l235 lab=S_CF_gn}
C {lab_pin.sym} 1060 1000 0 0 {name=l236 lab=VDD}
T {drives NMOS gates} 1080 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1080 0 0 {name=MS_CF_on L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1050 0 0 {name=l237 lab=S_CF_gn}
C {lab_pin.sym} 1020 1080 0 0 {name=l238 lab=S_CF_gp}
C {lab_pin.sym} 1060 1110 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1060 1080 0 0 {name=l240 lab=VSS}
T {drives NMOS gates} 1080 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=Cap model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l241 lab=SUMP}
C {lab_pin.sym} 1800 30 0 0 {name=l242 lab=bap}
T {Ca 1 pF, kT/C} 1830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 0 0 0 {name=Can model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1950 -30 0 0 {name=l243 lab=SUMN}
C {lab_pin.sym} 1950 30 0 0 {name=l244 lab=ban}
T {Ca 1 pF, kT/C} 1980 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=Cfp model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l245 lab=fp}
C {lab_pin.sym} 2100 30 0 0 {name=l246 lab=OUTN}
T {Cf = Ca, unity weight} 2130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 0 0 0 {name=Cfn model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2250 -30 0 0 {name=l247 lab=fn}
C {lab_pin.sym} 2250 30 0 0 {name=l248 lab=OUTP}
T {Cf = Ca, unity weight} 2280 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=Cz0 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l249 lab=vzero}
C {lab_pin.sym} 2400 30 0 0 {name=l250 lab=VSS}
T {zero node, 2 pF = both Ca} 2430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2550 0 0 0 {name=Cz1 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 2550 -30 0 0 {name=l251 lab=vzero}
C {lab_pin.sym} 2550 30 0 0 {name=l252 lab=VSS}
T {zero node, 2 pF = both Ca} 2580 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=Cz2 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l253 lab=vzero}
C {lab_pin.sym} 2700 30 0 0 {name=l254 lab=VSS}
T {zero node, 2 pF = both Ca} 2730 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2850 0 0 0 {name=Cz3 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 2850 -30 0 0 {name=l255 lab=vzero}
C {lab_pin.sym} 2850 30 0 0 {name=l256 lab=VSS}
T {zero node, 2 pF = both Ca} 2880 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=Cxp model=cap_mim_m3_1 W=11.0 L=11.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l257 lab=SUMP}
C {lab_pin.sym} 3000 30 0 0 {name=l258 lab=vkick}
T {Cx, Cx*VDD = Ca*0.45 V} 3030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 0 0 0 {name=Cxn model=cap_mim_m3_1 W=11.0 L=11.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 3150 -30 0 0 {name=l259 lab=SUMN}
C {lab_pin.sym} 3150 30 0 0 {name=l260 lab=vkick}
T {Cx, Cx*VDD = Ca*0.45 V} 3180 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=Mkickp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 3280 0 0 0 {name=l262 lab=S_IN_d2}
C {lab_pin.sym} 3320 30 0 0 {name=l263 lab=vkick}
C {lab_pin.sym} 3320 0 0 0 {name=l264 lab=VDD}
T {kick inverter, 5 ns edge} 3340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 80 0 0 {name=Mkickn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 50 0 0 {name=l265 lab=vkick}
C {lab_pin.sym} 3280 80 0 0 {name=l266 lab=S_IN_d2}
C {lab_pin.sym} 3320 110 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 3320 80 0 0 {name=l268 lab=VSS}
T {kick inverter, 5 ns edge} 3340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=Minpn L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l269 lab=bap}
C {lab_pin.sym} 1780 200 0 0 {name=l270 lab=S_IN_gn}
C {lab_pin.sym} 1820 230 0 0 {name=l271 lab=VINP}
C {lab_pin.sym} 1820 200 0 0 {name=l272 lab=VSS}
T {input, 0.45 to 1.35 V} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 200 0 0 {name=Minpp L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 170 0 0 {name=l273 lab=VINP}
C {lab_pin.sym} 2040 200 0 0 {name=l274 lab=S_IN_gp}
C {lab_pin.sym} 2080 230 0 0 {name=l275 lab=bap}
C {lab_pin.sym} 2080 200 0 0 {name=l276 lab=VDD}
T {input, 0.45 to 1.35 V} 2100 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 320 0 0 {name=Minnn L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l277 lab=ban}
C {lab_pin.sym} 1780 320 0 0 {name=l278 lab=S_IN_gn}
C {lab_pin.sym} 1820 350 0 0 {name=l279 lab=VINN}
C {lab_pin.sym} 1820 320 0 0 {name=l280 lab=VSS}
T {input, 0.45 to 1.35 V} 1840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 320 0 0 {name=Minnp L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 290 0 0 {name=l281 lab=VINN}
C {lab_pin.sym} 2040 320 0 0 {name=l282 lab=S_IN_gp}
C {lab_pin.sym} 2080 350 0 0 {name=l283 lab=ban}
C {lab_pin.sym} 2080 320 0 0 {name=l284 lab=VDD}
T {input, 0.45 to 1.35 V} 2100 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 440 0 0 {name=Mzerpn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l285 lab=bap}
C {lab_pin.sym} 1780 440 0 0 {name=l286 lab=S_ZERO_gn}
C {lab_pin.sym} 1820 470 0 0 {name=l287 lab=vzero}
C {lab_pin.sym} 1820 440 0 0 {name=l288 lab=VSS}
T {zero, both bottoms on one node} 1840 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 440 0 0 {name=Mzerpp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 410 0 0 {name=l289 lab=vzero}
C {lab_pin.sym} 2040 440 0 0 {name=l290 lab=S_ZERO_gp}
C {lab_pin.sym} 2080 470 0 0 {name=l291 lab=bap}
C {lab_pin.sym} 2080 440 0 0 {name=l292 lab=VDD}
T {zero, both bottoms on one node} 2100 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 560 0 0 {name=Mzernn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l293 lab=ban}
C {lab_pin.sym} 1780 560 0 0 {name=l294 lab=S_ZERO_gn}
C {lab_pin.sym} 1820 590 0 0 {name=l295 lab=vzero}
C {lab_pin.sym} 1820 560 0 0 {name=l296 lab=VSS}
T {zero, both bottoms on one node} 1840 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 560 0 0 {name=Mzernp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 530 0 0 {name=l297 lab=vzero}
C {lab_pin.sym} 2040 560 0 0 {name=l298 lab=S_ZERO_gp}
C {lab_pin.sym} 2080 590 0 0 {name=l299 lab=ban}
C {lab_pin.sym} 2080 560 0 0 {name=l300 lab=VDD}
T {zero, both bottoms on one node} 2100 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 680 0 0 {name=Memptn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 650 0 0 {name=l301 lab=vzero}
C {lab_pin.sym} 1780 680 0 0 {name=l302 lab=S_IN_gn}
C {lab_pin.sym} 1820 710 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 1820 680 0 0 {name=l304 lab=VSS}
T {zero node emptied while tracking} 1840 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2060 680 0 0 {name=Memptp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 650 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 2040 680 0 0 {name=l306 lab=S_IN_gp}
C {lab_pin.sym} 2080 710 0 0 {name=l307 lab=vzero}
C {lab_pin.sym} 2080 680 0 0 {name=l308 lab=VDD}
T {zero node emptied while tracking} 2100 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 800 0 0 {name=Mdirpn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l309 lab=bap}
C {lab_pin.sym} 1780 800 0 0 {name=l310 lab=S_DIR_gn}
C {lab_pin.sym} 1820 830 0 0 {name=l311 lab=REFP}
C {lab_pin.sym} 1820 800 0 0 {name=l312 lab=VSS}
T {reference direct} 1840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 800 0 0 {name=Mdirpp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 770 0 0 {name=l313 lab=REFP}
C {lab_pin.sym} 2040 800 0 0 {name=l314 lab=S_DIR_gp}
C {lab_pin.sym} 2080 830 0 0 {name=l315 lab=bap}
C {lab_pin.sym} 2080 800 0 0 {name=l316 lab=VDD}
T {reference direct} 2100 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 920 0 0 {name=Mdirnn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 890 0 0 {name=l317 lab=ban}
C {lab_pin.sym} 1780 920 0 0 {name=l318 lab=S_DIR_gn}
C {lab_pin.sym} 1820 950 0 0 {name=l319 lab=REFN}
C {lab_pin.sym} 1820 920 0 0 {name=l320 lab=VSS}
T {reference direct} 1840 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 920 0 0 {name=Mdirnp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 890 0 0 {name=l321 lab=REFN}
C {lab_pin.sym} 2040 920 0 0 {name=l322 lab=S_DIR_gp}
C {lab_pin.sym} 2080 950 0 0 {name=l323 lab=ban}
C {lab_pin.sym} 2080 920 0 0 {name=l324 lab=VDD}
T {reference direct} 2100 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1040 0 0 {name=Mcrspn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 0 {name=l325 lab=bap}
C {lab_pin.sym} 1780 1040 0 0 {name=l326 lab=S_CROSS_gn}
C {lab_pin.sym} 1820 1070 0 0 {name=l327 lab=REFN}
C {lab_pin.sym} 1820 1040 0 0 {name=l328 lab=VSS}
T {reference crossed} 1840 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 1040 0 0 {name=Mcrspp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 1010 0 0 {name=l329 lab=REFN}
C {lab_pin.sym} 2040 1040 0 0 {name=l330 lab=S_CROSS_gp}
C {lab_pin.sym} 2080 1070 0 0 {name=l331 lab=bap}
C {lab_pin.sym} 2080 1040 0 0 {name=l332 lab=VDD}
T {reference crossed} 2100 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1160 0 0 {name=Mcrsnn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 0 {name=l333 lab=ban}
C {lab_pin.sym} 1780 1160 0 0 {name=l334 lab=S_CROSS_gn}
C {lab_pin.sym} 1820 1190 0 0 {name=l335 lab=REFP}
C {lab_pin.sym} 1820 1160 0 0 {name=l336 lab=VSS}
T {reference crossed} 1840 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 1160 0 0 {name=Mcrsnp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 1130 0 0 {name=l337 lab=REFP}
C {lab_pin.sym} 2040 1160 0 0 {name=l338 lab=S_CROSS_gp}
C {lab_pin.sym} 2080 1190 0 0 {name=l339 lab=ban}
C {lab_pin.sym} 2080 1160 0 0 {name=l340 lab=VDD}
T {reference crossed} 2100 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1280 0 0 {name=Mugpn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 0 {name=l341 lab=SUMP}
C {lab_pin.sym} 1780 1280 0 0 {name=l342 lab=S_UG_gn}
C {lab_pin.sym} 1820 1310 0 0 {name=l343 lab=OUTN}
C {lab_pin.sym} 1820 1280 0 0 {name=l344 lab=VSS}
T {unity gain, min for injection} 1840 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 1280 0 0 {name=Mugpp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 1250 0 0 {name=l345 lab=OUTN}
C {lab_pin.sym} 2040 1280 0 0 {name=l346 lab=S_UG_gp}
C {lab_pin.sym} 2080 1310 0 0 {name=l347 lab=SUMP}
C {lab_pin.sym} 2080 1280 0 0 {name=l348 lab=VDD}
T {unity gain, min for injection} 2100 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1400 0 0 {name=Mugnn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l349 lab=SUMN}
C {lab_pin.sym} 1780 1400 0 0 {name=l350 lab=S_UG_gn}
C {lab_pin.sym} 1820 1430 0 0 {name=l351 lab=OUTP}
C {lab_pin.sym} 1820 1400 0 0 {name=l352 lab=VSS}
T {unity gain, min for injection} 1840 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 1400 0 0 {name=Mugnp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 1370 0 0 {name=l353 lab=OUTP}
C {lab_pin.sym} 2040 1400 0 0 {name=l354 lab=S_UG_gp}
C {lab_pin.sym} 2080 1430 0 0 {name=l355 lab=SUMN}
C {lab_pin.sym} 2080 1400 0 0 {name=l356 lab=VDD}
T {unity gain, min for injection} 2100 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1520 0 0 {name=Mcfpn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1490 0 0 {name=l357 lab=fp}
C {lab_pin.sym} 1780 1520 0 0 {name=l358 lab=S_CF_gn}
C {lab_pin.sym} 1820 1550 0 0 {name=l359 lab=SUMP}
C {lab_pin.sym} 1820 1520 0 0 {name=l360 lab=VSS}
T {Cf to the summing node, so its charge is signal-free} 1840 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 1520 0 0 {name=Mcfpp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 1490 0 0 {name=l361 lab=SUMP}
C {lab_pin.sym} 2040 1520 0 0 {name=l362 lab=S_CF_gp}
C {lab_pin.sym} 2080 1550 0 0 {name=l363 lab=fp}
C {lab_pin.sym} 2080 1520 0 0 {name=l364 lab=VDD}
T {Cf to the summing node, so its charge is signal-free} 2100 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1640 0 0 {name=Mcfnn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1610 0 0 {name=l365 lab=fn}
C {lab_pin.sym} 1780 1640 0 0 {name=l366 lab=S_CF_gn}
C {lab_pin.sym} 1820 1670 0 0 {name=l367 lab=SUMN}
C {lab_pin.sym} 1820 1640 0 0 {name=l368 lab=VSS}
T {Cf to the summing node, so its charge is signal-free} 1840 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 1640 0 0 {name=Mcfnp L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 1610 0 0 {name=l369 lab=SUMN}
C {lab_pin.sym} 2040 1640 0 0 {name=l370 lab=S_CF_gp}
C {lab_pin.sym} 2080 1670 0 0 {name=l371 lab=fn}
C {lab_pin.sym} 2080 1640 0 0 {name=l372 lab=VDD}
T {Cf to the summing node, so its charge is signal-free} 2100 1630 0 0 0.2 0.2 {}
T {Generated by cells/switch_cells.py. Edit the script, not this sheet.} -600 -560 0 0 0.4 0.4 {}
