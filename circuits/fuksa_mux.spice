* ============================================================================
* fuksa_mux.spice         Sense switches from the pins to the cdac
* ============================================================================
.subckt fuksa_mux SENSOR REFRES ADCIN SELREF TRACK VDD VSS

* decode
Xisel   SELREF VSS VSS VDD VDD selb sky130_fd_sc_hd__inv_1
Xitrk   TRACK  VSS VSS VDD VDD trackb sky130_fd_sc_hd__inv_1
Xsens   trackb SELREF VSS VSS VDD VDD sens sky130_fd_sc_hd__nor2_1
Xsensb  TRACK  selb   VSS VSS VDD VDD sensb sky130_fd_sc_hd__nand2_1
Xrefs   trackb selb   VSS VSS VDD VDD refs sky130_fd_sc_hd__nor2_1
Xrefsb  TRACK  SELREF VSS VSS VDD VDD refsb sky130_fd_sc_hd__nand2_1

* switches
* No DAC current flows here. The cdac draws only its tracking charge.
Xsensor SENSOR ADCIN sens sensb VDD VSS fuksa_sense_switch
Xrefres REFRES ADCIN refs refsb VDD VSS fuksa_sense_switch

.ends fuksa_mux
