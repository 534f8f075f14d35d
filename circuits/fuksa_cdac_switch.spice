* ============================================================================
* fuksa_cdac_switch.spice Bottom-plate switch of one cdac bit
* ============================================================================
.subckt fuksa_cdac_switch PLATE ADCIN VREF TRACK TRACKB BIT VDD VSS

* track
Xtrack PLATE ADCIN TRACK TRACKB VDD VSS fuksa_sense_switch

* decode
Xrefn  TRACKB BIT VSS VSS VDD VDD refb sky130_fd_sc_hd__nand2_1
Xlown  TRACK  BIT VSS VSS VDD VDD low  sky130_fd_sc_hd__nor2_1

* plate drivers
* lvt at its shortest length, because it passes VREF (1.0 V) with only about
* 1 V of gate drive at 1.62 V. The 512-unit plate settles in under 10 ns.
Xref   PLATE refb VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
* full gate drive to ground, so the smallest device will do
Xlow   PLATE low  VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0

.ends fuksa_cdac_switch
