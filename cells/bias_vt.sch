v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_vt.sch : threshold-referenced bias current source} -400 -600 0 0 0.4 0.4 {}
L 4 -400 -610 1700 -610 {}
L 4 -400 -550 1700 -550 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -140 0 0 {name=p3 lab=IB_REF}
C {opin.sym} -400 -110 0 0 {name=p4 lab=IB_INT}
C {opin.sym} -400 -80 0 0 {name=p5 lab=IB_CMP}
T {PMOS mirror} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3 L=8 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=pg}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {W/L for Vsg near 0.6 V at tt} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M4 L=8 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l5 lab=ng}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 320 -330 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=VDD}
T {matches M3, feeds M1} 340 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M5 L=8 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l9 lab=IB_REF}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 620 -330 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -300 0 0 {name=l12 lab=VDD}
T {64 um2 for 3% matching} 640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=M6 L=8 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -270 0 0 {name=l13 lab=IB_INT}
C {lab_pin.sym} 880 -300 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 920 -330 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 920 -300 0 0 {name=l16 lab=VDD}
T {64 um2 for 3% matching} 940 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M7 L=8 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=l17 lab=IB_CMP}
C {lab_pin.sym} 1180 -300 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 1220 -330 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 -300 0 0 {name=l20 lab=VDD}
T {64 um2 for 3% matching} 1240 -320 0 0 0.2 0.2 {}
T {Threshold core} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=ng}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=vr}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=VSS}
T {W/L puts Vgs at its zero-TC point} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=ng}
C {lab_pin.sym} 320 30 0 0 {name=l27 lab=vr}
C {lab_pin.sym} 320 0 0 0 {name=l28 lab=VSS}
T {lvt and W=8 for headroom, narrow for leakage} 340 -20 0 0 0.2 0.2 {}
T {R = Vgs(M1)/I} 0 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R1 W=0.35 L=157.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l29 lab=vr}
C {lab_pin.sym} 0 290 0 0 {name=l30 lab=r1}
C {lab_pin.sym} -20 260 0 0 {name=l31 lab=VSS}
T {10 x 157.5 um, 1.58 Mohm for 0.5 uA} 20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 260 0 0 {name=R2 W=0.35 L=157.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 230 0 0 {name=l32 lab=r1}
C {lab_pin.sym} 100 290 0 0 {name=l33 lab=r2}
C {lab_pin.sym} 80 260 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 260 0 0 {name=R3 W=0.35 L=157.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 230 0 0 {name=l35 lab=r2}
C {lab_pin.sym} 200 290 0 0 {name=l36 lab=r3}
C {lab_pin.sym} 180 260 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 260 0 0 {name=R4 W=0.35 L=157.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 230 0 0 {name=l38 lab=r3}
C {lab_pin.sym} 300 290 0 0 {name=l39 lab=r4}
C {lab_pin.sym} 280 260 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 260 0 0 {name=R5 W=0.35 L=157.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 230 0 0 {name=l41 lab=r4}
C {lab_pin.sym} 400 290 0 0 {name=l42 lab=r5}
C {lab_pin.sym} 380 260 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 260 0 0 {name=R6 W=0.35 L=157.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 230 0 0 {name=l44 lab=r5}
C {lab_pin.sym} 500 290 0 0 {name=l45 lab=r6}
C {lab_pin.sym} 480 260 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 260 0 0 {name=R7 W=0.35 L=157.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 230 0 0 {name=l47 lab=r6}
C {lab_pin.sym} 600 290 0 0 {name=l48 lab=r7}
C {lab_pin.sym} 580 260 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 260 0 0 {name=R8 W=0.35 L=157.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 230 0 0 {name=l50 lab=r7}
C {lab_pin.sym} 700 290 0 0 {name=l51 lab=r8}
C {lab_pin.sym} 680 260 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 260 0 0 {name=R9 W=0.35 L=157.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 230 0 0 {name=l53 lab=r8}
C {lab_pin.sym} 800 290 0 0 {name=l54 lab=r9}
C {lab_pin.sym} 780 260 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 260 0 0 {name=R10 W=0.35 L=157.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 230 0 0 {name=l56 lab=r9}
C {lab_pin.sym} 900 290 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 880 260 0 0 {name=l58 lab=VSS}
T {Start-up} 0 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 520 0 0 {name=M8 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l59 lab=st}
C {lab_pin.sym} -20 520 0 0 {name=l60 lab=ng}
C {lab_pin.sym} 20 490 0 0 {name=l61 lab=pg}
C {lab_pin.sym} 20 520 0 0 {name=l62 lab=VDD}
T {hvt keeps it off once ng rises} 40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M9 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l63 lab=st}
C {lab_pin.sym} 280 520 0 0 {name=l64 lab=ng}
C {lab_pin.sym} 320 550 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 320 520 0 0 {name=l66 lab=VSS}
T {overrides M8 as ng rises} 340 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l67 lab=pg}
C {lab_pin.sym} 580 520 0 0 {name=l68 lab=st}
C {lab_pin.sym} 620 550 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 620 520 0 0 {name=l70 lab=VSS}
T {minimum size pulls pg down at once} 640 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=C2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 0 {name=l73 lab=pg}
C {lab_pin.sym} 1500 -270 0 0 {name=l74 lab=VDD}
T {pg follows VDD steps} 1520 -320 0 0 0.2 0.2 {}
