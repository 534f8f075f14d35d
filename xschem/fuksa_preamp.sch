v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -140 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -110 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=VNB}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=EN}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 10 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.5 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {load, 0.5 V drop at 8 uA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=0.5 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 30 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M1 L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {lvt for 0.81 V input common mode at ss, 20 um2 each for 1.5 mV offset sigma} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 0 0 0 {name=l16 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {tail gate, no current while EN is low} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M4 L=2 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {8 x the 2 uA bias diode, 16 uA} 1040 40 0 0 0.2 0.2 {}
