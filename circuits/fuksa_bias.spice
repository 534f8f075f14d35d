* ==========================================================================
* fuksa_bias.spice        Cascode bias generator for the DAC
* ==========================================================================

.subckt fuksa_bias IBIAS VC VB VCM VNB VDD VSS

* reference sink and its copies, the bench sources 1 uA into IBIAS
* The copies into VC and VB sit under lvt cascodes with their gates at IBIAS,
* so each mirror device holds the diode's own drain voltage (about 0.18 V).
* XMN1 would otherwise run at VC, 0.28 V at ss_0C_1v62 against 0.70 V on the
* diode, and sink 2.7% less than IBIAS.
XMN0    d0     IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0       $ 8 um2, saturates at 0.12 V
XMC0    IBIAS  IBIAS  d0     VSS  sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ weak inversion, holds d0 near 0.18 V
XMN1    d1     IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMC1    VC     IBIAS  d1     VSS  sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ needs 0.05 V, has 0.11 V at ss_0C_1v62
XMN2A   d2a    IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMC2A   VB     IBIAS  d2a    VSS  sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMN2B   d2b    IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMC2B   VB     IBIAS  d2b    VSS  sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMN2C   d2c    IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMC2C   VB     IBIAS  d2c    VSS  sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMN2D   d2d    IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMC2D   VB     IBIAS  d2d    VSS  sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMN2E   d2e    IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMC2E   VB     IBIAS  d2e    VSS  sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMN2F   d2f    IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMC2F   VB     IBIAS  d2f    VSS  sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMN2G   d2g    IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMC2G   VB     IBIAS  d2g    VSS  sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMN2H   d2h    IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMC2H   VB     IBIAS  d2h    VSS  sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
* XMN3 feeds only the preamp tail, which takes a few percent more current
* without harm, and has no cascode.
XMN3    pref   IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* replica of ten unit cells
* The cascode drain closes the loop on VC (low-voltage cascode mirror), so
* the replica M1 stacks sit at the same X as every array cell.
Xrep0 VC VC VC VB VDD VDD VDD VSS fuksa_dac_cell
Xrep1 VC VC VC VB VDD VDD VDD VSS fuksa_dac_cell
Xrep2 VC VC VC VB VDD VDD VDD VSS fuksa_dac_cell
Xrep3 VC VC VC VB VDD VDD VDD VSS fuksa_dac_cell
Xrep4 VC VC VC VB VDD VDD VDD VSS fuksa_dac_cell
Xrep5 VC VC VC VB VDD VDD VDD VSS fuksa_dac_cell
Xrep6 VC VC VC VB VDD VDD VDD VSS fuksa_dac_cell
Xrep7 VC VC VC VB VDD VDD VDD VSS fuksa_dac_cell
Xrep8 VC VC VC VB VDD VDD VDD VSS fuksa_dac_cell
Xrep9 VC VC VC VB VDD VDD VDD VSS fuksa_dac_cell

* cascode gate, four legs of 2 uA
* Each lvt diode runs at 20 times the cascode current in 20 times its width,
* so X sits one resistor drop (0.42 V to 0.47 V over the corners) below VDD.
* Four legs take VB back from the charge of the gate lines with a time
* constant of 1.3 us to 1.8 us over the corners. One leg took 6 us, and the
* replica loop then followed the kick and left VC low at the 16 us floor.
XRB0    VDD    vs0    VSS  sky130_fd_pr__res_high_po W=0.35 L=195
XRB1    VDD    vs1    VSS  sky130_fd_pr__res_high_po W=0.35 L=195
XRB2    VDD    vs2    VSS  sky130_fd_pr__res_high_po W=0.35 L=195
XRB3    VDD    vs3    VSS  sky130_fd_pr__res_high_po W=0.35 L=195
XMPB0   VB     VB     vs0    VDD  sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMPB1   VB     VB     vs1    VDD  sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMPB2   VB     VB     vs2    VDD  sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMPB3   VB     VB     vs3    VDD  sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* VB and VC decoupling to VDD, 21.6 pF and 3.6 pF
XCB0   VDD VB sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCB1   VDD VB sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCB2   VDD VB sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCB3   VDD VB sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCB4   VDD VB sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCB5   VDD VB sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCB6   VDD VB sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCB7   VDD VB sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCB8   VDD VB sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCB9   VDD VB sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCB10  VDD VB sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCB11  VDD VB sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC0   VDD VC sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC1   VDD VC sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* preamp tail bias, 2 uA into a W=2 L=2 diode (the preamp tail of W=16 L=2 takes 16 uA)
XMP3    pref   pref   VDD    VDD  sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMP4A   VNB    pref   VDD    VDD  sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMP4B   VNB    pref   VDD    VDD  sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMN4    VNB    VNB    VSS    VSS  sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XCN0 VNB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* top-plate common mode, VDD/2
XRM0 VDD VCM VSS sky130_fd_pr__res_high_po W=0.35 L=255
XRM1 VCM VSS VSS sky130_fd_pr__res_high_po W=0.35 L=255
XCM0 VCM VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCM1 VCM VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

.ends fuksa_bias
