FUKSA leakage bench: output current with every group disabled
* ============================================================================
* leakage.sp              DAC output leakage with all cells off
* ============================================================================

* KLU solves each sweep point about four times faster than the default
* solver on the 256 cells. No .noise runs here, which KLU would break.
.options klu

* supplies and bench current
Vdd   vdd 0 {vdd}
Vss   vss 0 0
Ibias vdd ibias 1u
Rbias vdd ibias 100meg

* controls, through a 1 kOhm source resistance
Ven0 en0_s 0 0
Ven1 en1_s 0 0
Ven2 en2_s 0 0
Ven3 en3_s 0 0
Ven4 en4_s 0 0
Ven5 en5_s 0 0
Ven6 en6_s 0 0
Ven7 en7_s 0 0
Ven8 en8_s 0 0
Vsel sel_s 0 0
Ren0 en0_s en0 1k
Ren1 en1_s en1 1k
Ren2 en2_s en2 1k
Ren3 en3_s en3 1k
Ren4 en4_s en4 1k
Ren5 en5_s en5 1k
Ren6 en6_s en6 1k
Ren7 en7_s en7 1k
Ren8 en8_s en8 1k
Rsel sel_s sel 1k

* outputs held by the sweep sources
Vouts outs 0 0
Voutr outr 0 0

* device under test
Xbias ibias vc vb vcm vnb vdd vss fuksa_bias
Xdrive en0 en1 en2 en3 en4 en5 en6 en7 en8 sel vb
+ gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8
+ gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 gr8
+ gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 vdd vss fuksa_dac_drive
Xdac outs outr vc
+ gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8
+ gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 gr8
+ gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 vdd vss fuksa_dac_array

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save i(vouts) i(voutr)

* every group steered to the dump cascode
dc vouts 0 1.0 0.05
wrdata leakage_outs.txt i(vouts)
dc voutr 0 1.0 0.05
wrdata leakage_outr.txt i(voutr)
rusage time
.endc
.end
