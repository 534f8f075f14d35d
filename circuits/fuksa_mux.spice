* ============================================================================
* fuksa_mux.spice         Force and sense switches of the 24 sensor pins
* ============================================================================
.subckt fuksa_mux SENSOR0 SENSOR1 SENSOR2 SENSOR3 SENSOR4 SENSOR5 SENSOR6 SENSOR7 SENSOR8 SENSOR9 SENSOR10 SENSOR11 SENSOR12 SENSOR13 SENSOR14 SENSOR15 SENSOR16 SENSOR17 SENSOR18 SENSOR19 SENSOR20 SENSOR21 SENSOR22 SENSOR23
+ REFRES FORCE ADCIN SELREF PIN0 PIN1 PIN2 PIN3 PIN4 TRACK VDD VSS

* address complements
Xinv_sel   SELREF VSS VSS VDD VDD selb   sky130_fd_sc_hd__inv_1
Xinv_trk   TRACK  VSS VSS VDD VDD trackb sky130_fd_sc_hd__inv_1
Xinv_pin0  PIN0   VSS VSS VDD VDD pinb0  sky130_fd_sc_hd__inv_1
Xinv_pin1  PIN1   VSS VSS VDD VDD pinb1  sky130_fd_sc_hd__inv_1
Xinv_pin2  PIN2   VSS VSS VDD VDD pinb2  sky130_fd_sc_hd__inv_1
Xinv_pin3  PIN3   VSS VSS VDD VDD pinb3  sky130_fd_sc_hd__inv_1
Xinv_pin4  PIN4   VSS VSS VDD VDD pinb4  sky130_fd_sc_hd__inv_1

* predecode, PIN[2:0] to low lines and PIN[4:3] to high lines
Xlow0  pinb0 pinb1 pinb2 VSS VSS VDD VDD low0  sky130_fd_sc_hd__and3_1
Xlow1  PIN0  pinb1 pinb2 VSS VSS VDD VDD low1  sky130_fd_sc_hd__and3_1
Xlow2  pinb0 PIN1  pinb2 VSS VSS VDD VDD low2  sky130_fd_sc_hd__and3_1
Xlow3  PIN0  PIN1  pinb2 VSS VSS VDD VDD low3  sky130_fd_sc_hd__and3_1
Xlow4  pinb0 pinb1 PIN2  VSS VSS VDD VDD low4  sky130_fd_sc_hd__and3_1
Xlow5  PIN0  pinb1 PIN2  VSS VSS VDD VDD low5  sky130_fd_sc_hd__and3_1
Xlow6  pinb0 PIN1  PIN2  VSS VSS VDD VDD low6  sky130_fd_sc_hd__and3_1
Xlow7  PIN0  PIN1  PIN2  VSS VSS VDD VDD low7  sky130_fd_sc_hd__and3_1
Xhigh0 pinb3 pinb4 VSS VSS VDD VDD high0 sky130_fd_sc_hd__and2_1
Xhigh1 PIN3  pinb4 VSS VSS VDD VDD high1 sky130_fd_sc_hd__and2_1
Xhigh2 pinb3 PIN4  VSS VSS VDD VDD high2 sky130_fd_sc_hd__and2_1
Xhigh3 PIN3  PIN4  VSS VSS VDD VDD high3 sky130_fd_sc_hd__and2_1

* pin selects, forceb low on the selected pin and sense while tracking
Xfsel0  low0 high0 selb   VSS VSS VDD VDD forceb0  sky130_fd_sc_hd__nand3_1
Xssel0  forceb0  trackb VSS VSS VDD VDD sense0   sky130_fd_sc_hd__nor2_1
Xsinv0  sense0   VSS VSS VDD VDD senseb0  sky130_fd_sc_hd__inv_1
Xfsel1  low1 high0 selb   VSS VSS VDD VDD forceb1  sky130_fd_sc_hd__nand3_1
Xssel1  forceb1  trackb VSS VSS VDD VDD sense1   sky130_fd_sc_hd__nor2_1
Xsinv1  sense1   VSS VSS VDD VDD senseb1  sky130_fd_sc_hd__inv_1
Xfsel2  low2 high0 selb   VSS VSS VDD VDD forceb2  sky130_fd_sc_hd__nand3_1
Xssel2  forceb2  trackb VSS VSS VDD VDD sense2   sky130_fd_sc_hd__nor2_1
Xsinv2  sense2   VSS VSS VDD VDD senseb2  sky130_fd_sc_hd__inv_1
Xfsel3  low3 high0 selb   VSS VSS VDD VDD forceb3  sky130_fd_sc_hd__nand3_1
Xssel3  forceb3  trackb VSS VSS VDD VDD sense3   sky130_fd_sc_hd__nor2_1
Xsinv3  sense3   VSS VSS VDD VDD senseb3  sky130_fd_sc_hd__inv_1
Xfsel4  low4 high0 selb   VSS VSS VDD VDD forceb4  sky130_fd_sc_hd__nand3_1
Xssel4  forceb4  trackb VSS VSS VDD VDD sense4   sky130_fd_sc_hd__nor2_1
Xsinv4  sense4   VSS VSS VDD VDD senseb4  sky130_fd_sc_hd__inv_1
Xfsel5  low5 high0 selb   VSS VSS VDD VDD forceb5  sky130_fd_sc_hd__nand3_1
Xssel5  forceb5  trackb VSS VSS VDD VDD sense5   sky130_fd_sc_hd__nor2_1
Xsinv5  sense5   VSS VSS VDD VDD senseb5  sky130_fd_sc_hd__inv_1
Xfsel6  low6 high0 selb   VSS VSS VDD VDD forceb6  sky130_fd_sc_hd__nand3_1
Xssel6  forceb6  trackb VSS VSS VDD VDD sense6   sky130_fd_sc_hd__nor2_1
Xsinv6  sense6   VSS VSS VDD VDD senseb6  sky130_fd_sc_hd__inv_1
Xfsel7  low7 high0 selb   VSS VSS VDD VDD forceb7  sky130_fd_sc_hd__nand3_1
Xssel7  forceb7  trackb VSS VSS VDD VDD sense7   sky130_fd_sc_hd__nor2_1
Xsinv7  sense7   VSS VSS VDD VDD senseb7  sky130_fd_sc_hd__inv_1
Xfsel8  low0 high1 selb   VSS VSS VDD VDD forceb8  sky130_fd_sc_hd__nand3_1
Xssel8  forceb8  trackb VSS VSS VDD VDD sense8   sky130_fd_sc_hd__nor2_1
Xsinv8  sense8   VSS VSS VDD VDD senseb8  sky130_fd_sc_hd__inv_1
Xfsel9  low1 high1 selb   VSS VSS VDD VDD forceb9  sky130_fd_sc_hd__nand3_1
Xssel9  forceb9  trackb VSS VSS VDD VDD sense9   sky130_fd_sc_hd__nor2_1
Xsinv9  sense9   VSS VSS VDD VDD senseb9  sky130_fd_sc_hd__inv_1
Xfsel10 low2 high1 selb   VSS VSS VDD VDD forceb10 sky130_fd_sc_hd__nand3_1
Xssel10 forceb10 trackb VSS VSS VDD VDD sense10  sky130_fd_sc_hd__nor2_1
Xsinv10 sense10  VSS VSS VDD VDD senseb10 sky130_fd_sc_hd__inv_1
Xfsel11 low3 high1 selb   VSS VSS VDD VDD forceb11 sky130_fd_sc_hd__nand3_1
Xssel11 forceb11 trackb VSS VSS VDD VDD sense11  sky130_fd_sc_hd__nor2_1
Xsinv11 sense11  VSS VSS VDD VDD senseb11 sky130_fd_sc_hd__inv_1
Xfsel12 low4 high1 selb   VSS VSS VDD VDD forceb12 sky130_fd_sc_hd__nand3_1
Xssel12 forceb12 trackb VSS VSS VDD VDD sense12  sky130_fd_sc_hd__nor2_1
Xsinv12 sense12  VSS VSS VDD VDD senseb12 sky130_fd_sc_hd__inv_1
Xfsel13 low5 high1 selb   VSS VSS VDD VDD forceb13 sky130_fd_sc_hd__nand3_1
Xssel13 forceb13 trackb VSS VSS VDD VDD sense13  sky130_fd_sc_hd__nor2_1
Xsinv13 sense13  VSS VSS VDD VDD senseb13 sky130_fd_sc_hd__inv_1
Xfsel14 low6 high1 selb   VSS VSS VDD VDD forceb14 sky130_fd_sc_hd__nand3_1
Xssel14 forceb14 trackb VSS VSS VDD VDD sense14  sky130_fd_sc_hd__nor2_1
Xsinv14 sense14  VSS VSS VDD VDD senseb14 sky130_fd_sc_hd__inv_1
Xfsel15 low7 high1 selb   VSS VSS VDD VDD forceb15 sky130_fd_sc_hd__nand3_1
Xssel15 forceb15 trackb VSS VSS VDD VDD sense15  sky130_fd_sc_hd__nor2_1
Xsinv15 sense15  VSS VSS VDD VDD senseb15 sky130_fd_sc_hd__inv_1
Xfsel16 low0 high2 selb   VSS VSS VDD VDD forceb16 sky130_fd_sc_hd__nand3_1
Xssel16 forceb16 trackb VSS VSS VDD VDD sense16  sky130_fd_sc_hd__nor2_1
Xsinv16 sense16  VSS VSS VDD VDD senseb16 sky130_fd_sc_hd__inv_1
Xfsel17 low1 high2 selb   VSS VSS VDD VDD forceb17 sky130_fd_sc_hd__nand3_1
Xssel17 forceb17 trackb VSS VSS VDD VDD sense17  sky130_fd_sc_hd__nor2_1
Xsinv17 sense17  VSS VSS VDD VDD senseb17 sky130_fd_sc_hd__inv_1
Xfsel18 low2 high2 selb   VSS VSS VDD VDD forceb18 sky130_fd_sc_hd__nand3_1
Xssel18 forceb18 trackb VSS VSS VDD VDD sense18  sky130_fd_sc_hd__nor2_1
Xsinv18 sense18  VSS VSS VDD VDD senseb18 sky130_fd_sc_hd__inv_1
Xfsel19 low3 high2 selb   VSS VSS VDD VDD forceb19 sky130_fd_sc_hd__nand3_1
Xssel19 forceb19 trackb VSS VSS VDD VDD sense19  sky130_fd_sc_hd__nor2_1
Xsinv19 sense19  VSS VSS VDD VDD senseb19 sky130_fd_sc_hd__inv_1
Xfsel20 low4 high2 selb   VSS VSS VDD VDD forceb20 sky130_fd_sc_hd__nand3_1
Xssel20 forceb20 trackb VSS VSS VDD VDD sense20  sky130_fd_sc_hd__nor2_1
Xsinv20 sense20  VSS VSS VDD VDD senseb20 sky130_fd_sc_hd__inv_1
Xfsel21 low5 high2 selb   VSS VSS VDD VDD forceb21 sky130_fd_sc_hd__nand3_1
Xssel21 forceb21 trackb VSS VSS VDD VDD sense21  sky130_fd_sc_hd__nor2_1
Xsinv21 sense21  VSS VSS VDD VDD senseb21 sky130_fd_sc_hd__inv_1
Xfsel22 low6 high2 selb   VSS VSS VDD VDD forceb22 sky130_fd_sc_hd__nand3_1
Xssel22 forceb22 trackb VSS VSS VDD VDD sense22  sky130_fd_sc_hd__nor2_1
Xsinv22 sense22  VSS VSS VDD VDD senseb22 sky130_fd_sc_hd__inv_1
Xfsel23 low7 high2 selb   VSS VSS VDD VDD forceb23 sky130_fd_sc_hd__nand3_1
Xssel23 forceb23 trackb VSS VSS VDD VDD sense23  sky130_fd_sc_hd__nor2_1
Xsinv23 sense23  VSS VSS VDD VDD senseb23 sky130_fd_sc_hd__inv_1

* REFRES select, address 63
Xrsel  low7   high3  SELREF VSS VSS VDD VDD refsel sky130_fd_sc_hd__and3_1
Xrsen  refsel TRACK  VSS VSS VDD VDD refs   sky130_fd_sc_hd__and2_1
Xrsenb TRACK  refsel VSS VSS VDD VDD refsb  sky130_fd_sc_hd__nand2_1

* force switches
* PMOS only, source on the bus, gate at VDD when off, so an off switch is
* reverse biased for any pin at 1.0 V or less. The selected one passes
* 25.6 uA with the bus at most 1.05 V at ss_0C_1v62 and 1.0 V on the pin.
XMF0  SENSOR0  forceb0  FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0  $ lvt, 41 uA at a 50 mV drop with 1.0 V on the pin
XMF1  SENSOR1  forceb1  FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF2  SENSOR2  forceb2  FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF3  SENSOR3  forceb3  FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF4  SENSOR4  forceb4  FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF5  SENSOR5  forceb5  FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF6  SENSOR6  forceb6  FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF7  SENSOR7  forceb7  FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF8  SENSOR8  forceb8  FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF9  SENSOR9  forceb9  FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF10 SENSOR10 forceb10 FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF11 SENSOR11 forceb11 FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF12 SENSOR12 forceb12 FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF13 SENSOR13 forceb13 FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF14 SENSOR14 forceb14 FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF15 SENSOR15 forceb15 FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF16 SENSOR16 forceb16 FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF17 SENSOR17 forceb17 FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF18 SENSOR18 forceb18 FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF19 SENSOR19 forceb19 FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF20 SENSOR20 forceb20 FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF21 SENSOR21 forceb21 FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF22 SENSOR22 forceb22 FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMF23 SENSOR23 forceb23 FORCE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* No clamp on the force bus. An open pin lets the bus rise to VDD, where the
* selected M1 devices leave saturation and pull VC, so the logic settles the
* conversion after an over-range reading for 128 cycles (switching bench).
* A clamp gated by VB that kept the bus short of VDD drew 4.4 nA from a 1.0 V
* pin at ss_0C_1v62, where VB is 0.49 V: 4.4 % of the range 0 current.

* sense switches, no DAC current flows here
Xsense0  SENSOR0  ADCIN sense0  senseb0  VDD VSS fuksa_sense_switch
Xsense1  SENSOR1  ADCIN sense1  senseb1  VDD VSS fuksa_sense_switch
Xsense2  SENSOR2  ADCIN sense2  senseb2  VDD VSS fuksa_sense_switch
Xsense3  SENSOR3  ADCIN sense3  senseb3  VDD VSS fuksa_sense_switch
Xsense4  SENSOR4  ADCIN sense4  senseb4  VDD VSS fuksa_sense_switch
Xsense5  SENSOR5  ADCIN sense5  senseb5  VDD VSS fuksa_sense_switch
Xsense6  SENSOR6  ADCIN sense6  senseb6  VDD VSS fuksa_sense_switch
Xsense7  SENSOR7  ADCIN sense7  senseb7  VDD VSS fuksa_sense_switch
Xsense8  SENSOR8  ADCIN sense8  senseb8  VDD VSS fuksa_sense_switch
Xsense9  SENSOR9  ADCIN sense9  senseb9  VDD VSS fuksa_sense_switch
Xsense10 SENSOR10 ADCIN sense10 senseb10 VDD VSS fuksa_sense_switch
Xsense11 SENSOR11 ADCIN sense11 senseb11 VDD VSS fuksa_sense_switch
Xsense12 SENSOR12 ADCIN sense12 senseb12 VDD VSS fuksa_sense_switch
Xsense13 SENSOR13 ADCIN sense13 senseb13 VDD VSS fuksa_sense_switch
Xsense14 SENSOR14 ADCIN sense14 senseb14 VDD VSS fuksa_sense_switch
Xsense15 SENSOR15 ADCIN sense15 senseb15 VDD VSS fuksa_sense_switch
Xsense16 SENSOR16 ADCIN sense16 senseb16 VDD VSS fuksa_sense_switch
Xsense17 SENSOR17 ADCIN sense17 senseb17 VDD VSS fuksa_sense_switch
Xsense18 SENSOR18 ADCIN sense18 senseb18 VDD VSS fuksa_sense_switch
Xsense19 SENSOR19 ADCIN sense19 senseb19 VDD VSS fuksa_sense_switch
Xsense20 SENSOR20 ADCIN sense20 senseb20 VDD VSS fuksa_sense_switch
Xsense21 SENSOR21 ADCIN sense21 senseb21 VDD VSS fuksa_sense_switch
Xsense22 SENSOR22 ADCIN sense22 senseb22 VDD VSS fuksa_sense_switch
Xsense23 SENSOR23 ADCIN sense23 senseb23 VDD VSS fuksa_sense_switch
Xsenser  REFRES   ADCIN refs    refsb    VDD VSS fuksa_sense_switch

.ends fuksa_mux
