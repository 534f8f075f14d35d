v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -110 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {2 um clock tail, evaluates while CLK is high} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=X1}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {2 um input pair, its offset divided by the preamp gain} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=X2}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {2 um, matches M2} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=X1}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {1 um cross-coupled, Q1 falls when INP is above INN} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=X2}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {1 um, matches M4} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {1 um cross-coupled pull-up restores the losing side} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {1 um, matches M6} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 230 0 0 {name=l31 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 220 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {0.5 um reset, small to keep Q light} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 230 0 0 {name=l35 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 420 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {0.5 um reset, matches M8} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 230 0 0 {name=l39 sig_type=std_logic lab=X1}
C {lab_pin.sym} 620 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {0.5 um reset of the inner node} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 230 0 0 {name=l43 sig_type=std_logic lab=X2}
C {lab_pin.sym} 820 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {0.5 um reset of the inner node} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l46 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1020 230 0 0 {name=l47 sig_type=std_logic lab=S}
C {lab_pin.sym} 1020 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {0.42 um weak pull-up, trips near 0.75 V below the dip of the losing side} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=S}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {1 um strong pull-down of the skewed inverter} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l54 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 220 430 0 0 {name=l55 sig_type=std_logic lab=R}
C {lab_pin.sym} 220 400 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {0.42 um, matches M12} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l57 sig_type=std_logic lab=R}
C {lab_pin.sym} 380 400 0 0 {name=l58 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 420 430 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {1 um, matches M13} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l62 sig_type=std_logic lab=R}
C {lab_pin.sym} 620 430 0 0 {name=l63 sig_type=std_logic lab=P1}
C {lab_pin.sym} 620 400 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {0.84 um NOR pull-up, two in series} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l65 sig_type=std_logic lab=P1}
C {lab_pin.sym} 780 400 0 0 {name=l66 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 820 430 0 0 {name=l67 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {0.84 um NOR pull-up, two in series} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 400 0 0 {name=l70 sig_type=std_logic lab=R}
C {lab_pin.sym} 1020 430 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {0.42 um NOR pull-down, clears OUT} 1040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {0.42 um NOR pull-down, holds OUT low} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l78 sig_type=std_logic lab=S}
C {lab_pin.sym} 220 630 0 0 {name=l79 sig_type=std_logic lab=P2}
C {lab_pin.sym} 220 600 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {0.84 um NOR pull-up, two in series} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l81 sig_type=std_logic lab=P2}
C {lab_pin.sym} 380 600 0 0 {name=l82 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 630 0 0 {name=l83 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 420 600 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {0.84 um NOR pull-up, two in series} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l85 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 580 600 0 0 {name=l86 sig_type=std_logic lab=S}
C {lab_pin.sym} 620 630 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {0.42 um NOR pull-down, sets OUT} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l89 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 780 600 0 0 {name=l90 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 630 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {0.42 um NOR pull-down, holds OUTB low} 840 640 0 0 0.2 0.2 {}
