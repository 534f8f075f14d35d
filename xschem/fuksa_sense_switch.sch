v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=ENB}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {L=0.5 keeps off leakage near 10 pA at ff 70 C} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {carries the upper half of 0 to 1.0 V} 240 40 0 0 0.2 0.2 {}
