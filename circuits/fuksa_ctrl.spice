* ============================================================================
* fuksa_ctrl.spice        Logic in d_cosim with its bridges
* ============================================================================
.subckt fuksa_ctrl RST_N START ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 FORCE_RANGE
+ RANGE_IN0 RANGE_IN1 RANGE_IN2 RANGE_IN3 SETTLE0 SETTLE1 COMP EN0 EN1 EN2 EN3
+ EN4 EN5 EN6 EN7 EN8 SELREF PIN0 PIN1 PIN2 PIN3 PIN4 TRACK SAMPLE BIT0 BIT1
+ BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 PREEN LATCH DONE

* inputs
ain [RST_N START ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 FORCE_RANGE RANGE_IN0
+ RANGE_IN1 RANGE_IN2 RANGE_IN3 SETTLE0 SETTLE1 COMP]
+ [d_rst_n d_start d_addr0 d_addr1 d_addr2 d_addr3 d_addr4 d_addr5 d_force
+ d_rin0 d_rin1 d_rin2 d_rin3 d_set0 d_set1 d_comp] logic_in

* controller
* The code, range and over are not bridged out. The trial bits hold the code
* while DONE is high, and EN gives the range while TRACK is high.
actrl [d_rst_n d_start d_addr0 d_addr1 d_addr2 d_addr3 d_addr4 d_addr5 d_force
+ d_rin0 d_rin1 d_rin2 d_rin3 d_set0 d_set1 d_comp]
+ [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_selref d_pin0 d_pin1
+ d_pin2 d_pin3 d_pin4 d_track d_sample d_bit0 d_bit1 d_bit2 d_bit3 d_bit4 d_bit5
+ d_bit6 d_bit7 d_bit8 d_bit9 d_preen d_latch d_done]
+ logic_core

* outputs
aout [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_selref d_pin0 d_pin1
+ d_pin2 d_pin3 d_pin4 d_track d_sample d_bit0 d_bit1 d_bit2 d_bit3 d_bit4 d_bit5
+ d_bit6 d_bit7 d_bit8 d_bit9 d_preen d_latch d_done]
+ [EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 SELREF PIN0 PIN1 PIN2 PIN3 PIN4 TRACK
+ SAMPLE BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 PREEN LATCH DONE]
+ logic_out

* step guards
* The Icarus shim reports a time reversal when ngspice backs up more than one
* 100 ns time unit behind the logic, which a step rejected just after an
* output change can do. Each output change therefore gets an analog
* breakpoint at most 80 ns before it, from delayed copies of TRACK, SAMPLE and
* START into bridges that drive nothing, so the step cap can stay large while
* a range settles.

* SAMPLE falls 16 to 4096 cycles after TRACK rises
agt0 d_track gt0 guard_settle0
agt1 gt0 gt1 guard_settle1
agt2 gt1 gt2 guard_settle2
agt3 gt2 gt3 guard_settle3
agt4 gt3 gt4 guard_settle4
agt5 gt4 gt5 guard_settle5
agt6 gt5 gt6 guard_settle6
agt7 gt6 gt7 guard_settle7
agt8 gt7 gt8 guard_settle8
abt [gt0 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8] [bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8] guard_short

* trials and DONE, every half cycle for 12.5 us after SAMPLE falls
ags1 d_sample gs1 guard_trial_first
ags2 gs1 gs2 guard_trial
ags3 gs2 gs3 guard_trial
ags4 gs3 gs4 guard_trial
ags5 gs4 gs5 guard_trial
ags6 gs5 gs6 guard_trial
ags7 gs6 gs7 guard_trial
ags8 gs7 gs8 guard_trial
ags9 gs8 gs9 guard_trial
ags10 gs9 gs10 guard_trial
ags11 gs10 gs11 guard_trial
ags12 gs11 gs12 guard_trial
ags13 gs12 gs13 guard_trial
ags14 gs13 gs14 guard_trial
ags15 gs14 gs15 guard_trial
ags16 gs15 gs16 guard_trial
ags17 gs16 gs17 guard_trial
ags18 gs17 gs18 guard_trial
ags19 gs18 gs19 guard_trial
ags20 gs19 gs20 guard_trial
ags21 gs20 gs21 guard_trial
ags22 gs21 gs22 guard_trial
ags23 gs22 gs23 guard_trial
ags24 gs23 gs24 guard_trial
ags25 gs24 gs25 guard_trial
abs [gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15 gs16 gs17
+ gs18 gs19 gs20 gs21 gs22 gs23 gs24 gs25]
+ [bs1 bs2 bs3 bs4 bs5 bs6 bs7 bs8 bs9 bs10 bs11 bs12 bs13 bs14 bs15 bs16 bs17
+ bs18 bs19 bs20 bs21 bs22 bs23 bs24 bs25] guard_half

* TRACK rises on the first clock edge at least 2 us after START rises
agp1 d_start gp1 guard_start_first
agp2 gp1 gp2 guard_start
agp3 gp2 gp3 guard_start
agp4 gp3 gp4 guard_start
agp5 gp4 gp5 guard_start
agp6 gp5 gp6 guard_start
agp7 gp6 gp7 guard_start
agp8 gp7 gp8 guard_start
agp9 gp8 gp9 guard_start
agp10 gp9 gp10 guard_start
agp11 gp10 gp11 guard_start
agp12 gp11 gp12 guard_start
agp13 gp12 gp13 guard_start
agp14 gp13 gp14 guard_start
agp15 gp14 gp15 guard_start
abp [gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15]
+ [bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15] guard_step

* models
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fuksa_ctrl.vvp"]
.model logic_in   adc_bridge in_low={vdd*0.4} in_high={vdd*0.6} rise_delay=1n fall_delay=1n
.model logic_out  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=2n t_fall=2n

* guard models
* Only the edge that precedes an output change is delayed. The bridge ramps
* last one guard spacing, so each ramp ends on the next guard's breakpoint.
.model guard_settle0     d_buffer rise_delay=15.95u fall_delay=1p input_load=1f
.model guard_settle1     d_buffer rise_delay=16u    fall_delay=1p input_load=1f
.model guard_settle2     d_buffer rise_delay=32u    fall_delay=1p input_load=1f
.model guard_settle3     d_buffer rise_delay=64u    fall_delay=1p input_load=1f
.model guard_settle4     d_buffer rise_delay=128u   fall_delay=1p input_load=1f
.model guard_settle5     d_buffer rise_delay=256u   fall_delay=1p input_load=1f
.model guard_settle6     d_buffer rise_delay=512u   fall_delay=1p input_load=1f
.model guard_settle7     d_buffer rise_delay=1024u  fall_delay=1p input_load=1f
.model guard_settle8     d_buffer rise_delay=2048u  fall_delay=1p input_load=1f
.model guard_trial_first d_buffer rise_delay=1p     fall_delay=0.45u input_load=1f
.model guard_trial       d_buffer rise_delay=1p     fall_delay=0.5u  input_load=1f
.model guard_start_first d_buffer rise_delay=1.92u  fall_delay=1p input_load=1f
.model guard_start       d_buffer rise_delay=0.08u  fall_delay=1p input_load=1f
.model guard_short       dac_bridge out_low=0 out_high=1 t_rise=0.05u t_fall=0.05u
.model guard_half        dac_bridge out_low=0 out_high=1 t_rise=0.5u  t_fall=0.5u
.model guard_step        dac_bridge out_low=0 out_high=1 t_rise=0.08u t_fall=0.08u

.ends fuksa_ctrl
