* ==========================================================================
* array_lines.spice       Array capacitors with known sums
* ==========================================================================
* GS sums to 100 fF, GR to 187 fF and GD to 47 fF inside fuksa_dac_array, and
* VC to OUTS and OUTR sums to 52.5 fF.

.subckt other GS[0] VC OUTS VSS
C1 GS[0] VSS 1p
C2 VC OUTS 1p
.ends other

.subckt fuksa_dac_array OUTS OUTR VC GS[0] GS[1] GS[2] GS[3] GS[4] GS[5] GS[6] GS[7] GS[8]
+ GR[0] GR[1] GR[2] GR[3] GR[4] GR[5] GR[6] GR[7] GR[8]
+ GD[0] GD[1] GD[2] GD[3] GD[4] GD[5] GD[6] GD[7] GD[8] VDD VSS
X0 OUTS GS[0] net_1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 GS[0] VSS 10f
C1 GS[1] VSS 10f
C2 GS[2] VSS 10f
C3 GS[3] VSS 10f
C4 GS[4] VSS 10f
C5 GS[5] VSS 10f
C6 GS[6] VSS 10f
C7 GS[7] VSS 10f
C8 GS[8] VSS 10f
C9 GR[0] VSS 2e-14
C10 GR[1] VSS 2e-14
C11 GR[2] VSS 2e-14
C12 GR[3] VSS 2e-14
C13 GR[4] VSS 2e-14
C14 GR[5] VSS 2e-14
C15 GR[6] VSS 2e-14
C16 GR[7] VSS 2e-14
C17 GR[8] VSS 2e-14
C18 GD[0] VSS 0.005p
C19 GD[1] VSS 0.005p
C20 GD[2] VSS 0.005p
C21 GD[3] VSS 0.005p
C22 GD[4] VSS 0.005p
C23 GD[5] VSS 0.005p
C24 GD[6] VSS 0.005p
C25 GD[7] VSS 0.005p
C26 GD[8] VSS 0.005p
Cw0 GS[0] GR[0] 7f
Cw1 GS[1] GS[2] 3fF
Cw2 GD[4]
+ VC 2e-15
Cw3 VC OUTS 40f
Cw4 OUTR VC 0.0125p
Cw5 OUTS OUTR 5f
Cw6 VC VDD 1p
Cw7 OUTS VSS 3f
.ends fuksa_dac_array
