* ============================================================================
* fuksa_comparator.spice    Two preamps and a StrongARM latch
* ============================================================================
.subckt fuksa_comparator INP INN VNB PREEN LATCH COMP VDD VSS

* preamps
X1 INP INN P1 N1 VNB PREEN VDD VSS fuksa_preamp
X2 P1  N1  P2 N2 VNB PREEN VDD VSS fuksa_preamp

* latch
X3 P2 N2 LATCH COMP VDD VSS fuksa_latch

* estimated wire loads
C1 P1 VSS 5f
C2 N1 VSS 5f
C3 P2 VSS 5f
C4 N2 VSS 5f

.ends fuksa_comparator
