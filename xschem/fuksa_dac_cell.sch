v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fuksa_dac_cell.sch  Leakage-blocking unit current cell} 0 -520 0 0 0.3 0.3 {}
T {M1 stack, 100 nA at about 0.3 V overdrive, 50 um2 for 0.6% sigma} 160 -400 0 0 0.2 0.2 {}
T {lvt cascodes. pfet_01v8 would put VB near 0.12 V at ss_0C_1v62.
An off cascode sits 0.38 V reverse biased (gate VDD, source X).} 160 -120 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=OUTS}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=OUTR}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=VC}
C {devices/ipin.sym} -400 -390 0 0 {name=p4 lab=GS}
C {devices/ipin.sym} -400 -360 0 0 {name=p5 lab=GR}
C {devices/ipin.sym} -400 -330 0 0 {name=p6 lab=GD}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M1A L=20 W=1.25 nf=1 mult=1 ad=0.3625 pd=3.08 as=0.3625 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l4 sig_type=std_logic lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M1B L=20 W=1.25 nf=1 mult=1 ad=0.3625 pd=3.08 as=0.3625 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l6 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l8 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -100 0 0 {name=M2S L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l9 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l10 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l12 sig_type=std_logic lab=OUTS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -100 0 0 {name=M2R L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l14 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l16 sig_type=std_logic lab=OUTR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=M3 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l17 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l18 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l20 sig_type=std_logic lab=VSS}
