* ==========================================================================
* fuksa_dac_group_drive.spice  Gate lines of one DAC group
* ==========================================================================

.subckt fuksa_dac_group_drive EN SELREF SELB VB GS GR GD VDD VSS

* ----------------------------------------------------------------------------
* Decode
* ----------------------------------------------------------------------------
* The decode only loads the gates of the line switches, so every gate is of
* minimum length, with the PMOS at twice the NMOS width for even edges.

* enable
Xenp   enb   EN      VDD   VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xenn   enb   EN      VSS   VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* sensor select, s = EN and not SELREF
Xnspa  sb    EN      VDD   VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xnspb  sb    SELB    VDD   VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xnsna  sb    EN      nsm   VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ two in series, twice the inverter NMOS
Xnsnb  nsm   SELB    VSS   VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xisp   s     sb      VDD   VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xisn   s     sb      VSS   VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* reference select, r = EN and SELREF
Xnrpa  rb    EN      VDD   VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xnrpb  rb    SELREF  VDD   VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xnrna  rb    EN      nrm   VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ two in series, twice the inverter NMOS
Xnrnb  nrm   SELREF  VSS   VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xirp   r     rb      VDD   VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xirn   r     rb      VSS   VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* ----------------------------------------------------------------------------
* Line switches
* ----------------------------------------------------------------------------
* Each line goes to VB through a transmission gate while it is selected and is
* pulled to VDD otherwise. VB moves with the corner (0.49 V at ss_0C_1v62 to
* 1.23 V at ff_70C_1v98), so the NMOS half carries the line at the low end and
* the PMOS half at the high end. The off switches of the drive's 27 lines leak
* into VB, whose 8 uA sink must not be swamped at ff_70C_1v98, so no switch
* has a short channel and none is an lvt PMOS. A width of 1 um is ample,
* because a line has the whole settling time to reach VB.

* GS
Xgstn  GS    s       VB    VSS  sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ lvt, carries the line where VB is low
Xgstp  GS    sb      VB    VDD  sky130_fd_pr__pfet_01v8     L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ carries the line where VB is high
Xgsup  GS    s       VDD   VDD  sky130_fd_pr__pfet_01v8     L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ pull-up, longer than minimum to leak less onto a line at VB

* GR
Xgrtn  GR    r       VB    VSS  sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xgrtp  GR    rb      VB    VDD  sky130_fd_pr__pfet_01v8     L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xgrup  GR    r       VDD   VDD  sky130_fd_pr__pfet_01v8     L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* GD
Xgdtn  GD    enb     VB    VSS  sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xgdtp  GD    EN      VB    VDD  sky130_fd_pr__pfet_01v8     L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xgdup  GD    enb     VDD   VDD  sky130_fd_pr__pfet_01v8     L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

.ends fuksa_dac_group_drive
