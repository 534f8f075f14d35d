* ============================================================================
* fuksa_ctrl.spice        Logic in d_cosim with its bridges
* ============================================================================
.subckt fuksa_ctrl RST_N START SEL_REF FORCE_RANGE RANGE_IN0 RANGE_IN1 RANGE_IN2
+ RANGE_IN3 SETTLE0 SETTLE1 COMP EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 SELREF
+ TRACK SAMPLE BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 PREEN LATCH
+ RANGE0 RANGE1 RANGE2 RANGE3 OVER DONE

* inputs
ain [RST_N START SEL_REF FORCE_RANGE RANGE_IN0 RANGE_IN1 RANGE_IN2 RANGE_IN3
+ SETTLE0 SETTLE1 COMP]
+ [d_rst_n d_start d_sel_ref d_force d_rin0 d_rin1 d_rin2 d_rin3 d_set0 d_set1
+ d_comp] logic_in

* controller
* The code is not bridged out. The trial bits hold it while DONE is high.
actrl [d_rst_n d_start d_sel_ref d_force d_rin0 d_rin1 d_rin2 d_rin3 d_set0
+ d_set1 d_comp]
+ [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_selref d_track
+ d_sample d_bit0 d_bit1 d_bit2 d_bit3 d_bit4 d_bit5 d_bit6 d_bit7 d_bit8 d_bit9
+ d_preen d_latch d_range0 d_range1 d_range2 d_range3 d_over d_done]
+ logic_core

* outputs
aout [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_selref d_track
+ d_sample d_bit0 d_bit1 d_bit2 d_bit3 d_bit4 d_bit5 d_bit6 d_bit7 d_bit8 d_bit9
+ d_preen d_latch d_range0 d_range1 d_range2 d_range3 d_over d_done]
+ [EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 SELREF TRACK SAMPLE BIT0 BIT1 BIT2 BIT3
+ BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 PREEN LATCH RANGE0 RANGE1 RANGE2 RANGE3 OVER DONE] logic_out

* models
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fuksa_ctrl.vvp"]
.model logic_in   adc_bridge in_low={vdd*0.4} in_high={vdd*0.6} rise_delay=1n fall_delay=1n
.model logic_out  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=2n t_fall=2n

.ends fuksa_ctrl
