* ==========================================================================
* fuksa_dac_drive.spice   Steers each DAC group to VB or VDD
* ==========================================================================

.subckt fuksa_dac_drive EN[0] EN[1] EN[2] EN[3] EN[4] EN[5] EN[6] EN[7] EN[8] SELREF VB
+ GS[0] GS[1] GS[2] GS[3] GS[4] GS[5] GS[6] GS[7] GS[8]
+ GR[0] GR[1] GR[2] GR[3] GR[4] GR[5] GR[6] GR[7] GR[8]
+ GD[0] GD[1] GD[2] GD[3] GD[4] GD[5] GD[6] GD[7] GD[8] VDD VSS

* shared select
Xselp  selb  SELREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ drives nine NAND inputs
Xseln  selb  SELREF  VSS  VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* groups
Xgroup0  EN[0] SELREF selb VB GS[0] GR[0] GD[0] VDD VSS fuksa_dac_group_drive
Xgroup1  EN[1] SELREF selb VB GS[1] GR[1] GD[1] VDD VSS fuksa_dac_group_drive
Xgroup2  EN[2] SELREF selb VB GS[2] GR[2] GD[2] VDD VSS fuksa_dac_group_drive
Xgroup3  EN[3] SELREF selb VB GS[3] GR[3] GD[3] VDD VSS fuksa_dac_group_drive
Xgroup4  EN[4] SELREF selb VB GS[4] GR[4] GD[4] VDD VSS fuksa_dac_group_drive
Xgroup5  EN[5] SELREF selb VB GS[5] GR[5] GD[5] VDD VSS fuksa_dac_group_drive
Xgroup6  EN[6] SELREF selb VB GS[6] GR[6] GD[6] VDD VSS fuksa_dac_group_drive
Xgroup7  EN[7] SELREF selb VB GS[7] GR[7] GD[7] VDD VSS fuksa_dac_group_drive
Xgroup8  EN[8] SELREF selb VB GS[8] GR[8] GD[8] VDD VSS fuksa_dac_group_drive

.ends fuksa_dac_drive
