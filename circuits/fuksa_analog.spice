* ============================================================================
* fuksa_analog.spice      FUKSA analog channel top level
* ============================================================================

.subckt fuksa_analog SENSOR0 SENSOR1 SENSOR2 SENSOR3 SENSOR4 SENSOR5 SENSOR6 SENSOR7 SENSOR8 SENSOR9 SENSOR10 SENSOR11
+ SENSOR12 SENSOR13 SENSOR14 SENSOR15 SENSOR16 SENSOR17 SENSOR18 SENSOR19 SENSOR20 SENSOR21 SENSOR22 SENSOR23
+ REFRES VREF IBIAS EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 SELREF PIN0 PIN1 PIN2 PIN3 PIN4 TRACK SAMPLE
+ BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 PREEN LATCH COMP VDD VSS

* Control inputs through kit buffers
Xbuf_en0     EN0     VSS VSS VDD VDD en0_b     sky130_fd_sc_hd__buf_2
Xbuf_en1     EN1     VSS VSS VDD VDD en1_b     sky130_fd_sc_hd__buf_2
Xbuf_en2     EN2     VSS VSS VDD VDD en2_b     sky130_fd_sc_hd__buf_2
Xbuf_en3     EN3     VSS VSS VDD VDD en3_b     sky130_fd_sc_hd__buf_2
Xbuf_en4     EN4     VSS VSS VDD VDD en4_b     sky130_fd_sc_hd__buf_2
Xbuf_en5     EN5     VSS VSS VDD VDD en5_b     sky130_fd_sc_hd__buf_2
Xbuf_en6     EN6     VSS VSS VDD VDD en6_b     sky130_fd_sc_hd__buf_2
Xbuf_en7     EN7     VSS VSS VDD VDD en7_b     sky130_fd_sc_hd__buf_2
Xbuf_en8     EN8     VSS VSS VDD VDD en8_b     sky130_fd_sc_hd__buf_2
Xbuf_selref  SELREF  VSS VSS VDD VDD selref_b  sky130_fd_sc_hd__buf_2
Xbuf_pin0    PIN0    VSS VSS VDD VDD pin0_b    sky130_fd_sc_hd__buf_2
Xbuf_pin1    PIN1    VSS VSS VDD VDD pin1_b    sky130_fd_sc_hd__buf_2
Xbuf_pin2    PIN2    VSS VSS VDD VDD pin2_b    sky130_fd_sc_hd__buf_2
Xbuf_pin3    PIN3    VSS VSS VDD VDD pin3_b    sky130_fd_sc_hd__buf_2
Xbuf_pin4    PIN4    VSS VSS VDD VDD pin4_b    sky130_fd_sc_hd__buf_2
Xbuf_track   TRACK   VSS VSS VDD VDD track_b   sky130_fd_sc_hd__buf_2
Xbuf_sample  SAMPLE  VSS VSS VDD VDD sample_b  sky130_fd_sc_hd__buf_2
Xbuf_bit0    BIT0    VSS VSS VDD VDD bit0_b    sky130_fd_sc_hd__buf_2
Xbuf_bit1    BIT1    VSS VSS VDD VDD bit1_b    sky130_fd_sc_hd__buf_2
Xbuf_bit2    BIT2    VSS VSS VDD VDD bit2_b    sky130_fd_sc_hd__buf_2
Xbuf_bit3    BIT3    VSS VSS VDD VDD bit3_b    sky130_fd_sc_hd__buf_2
Xbuf_bit4    BIT4    VSS VSS VDD VDD bit4_b    sky130_fd_sc_hd__buf_2
Xbuf_bit5    BIT5    VSS VSS VDD VDD bit5_b    sky130_fd_sc_hd__buf_2
Xbuf_bit6    BIT6    VSS VSS VDD VDD bit6_b    sky130_fd_sc_hd__buf_2
Xbuf_bit7    BIT7    VSS VSS VDD VDD bit7_b    sky130_fd_sc_hd__buf_2
Xbuf_bit8    BIT8    VSS VSS VDD VDD bit8_b    sky130_fd_sc_hd__buf_2
Xbuf_bit9    BIT9    VSS VSS VDD VDD bit9_b    sky130_fd_sc_hd__buf_2
Xbuf_preen   PREEN   VSS VSS VDD VDD preen_b   sky130_fd_sc_hd__buf_2
Xbuf_latch   LATCH   VSS VSS VDD VDD latch_b   sky130_fd_sc_hd__buf_2

* Bias
Xbias IBIAS vc vb vcm vnb VDD VSS fuksa_bias

* DAC
Xdrive en0_b en1_b en2_b en3_b en4_b en5_b en6_b en7_b en8_b selref_b vb
+ gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8
+ gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 gr8
+ gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 VDD VSS fuksa_dac_drive
Xdac force REFRES vc
+ gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8
+ gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 gr8
+ gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 VDD VSS fuksa_dac_array

* ADC
Xmux SENSOR0 SENSOR1 SENSOR2 SENSOR3 SENSOR4 SENSOR5 SENSOR6 SENSOR7 SENSOR8 SENSOR9 SENSOR10 SENSOR11
+ SENSOR12 SENSOR13 SENSOR14 SENSOR15 SENSOR16 SENSOR17 SENSOR18 SENSOR19 SENSOR20 SENSOR21 SENSOR22 SENSOR23
+ REFRES force adcin selref_b pin0_b pin1_b pin2_b pin3_b pin4_b track_b VDD VSS fuksa_mux
Xcdac adcin top refside VREF vcm track_b sample_b
+ bit0_b bit1_b bit2_b bit3_b bit4_b bit5_b bit6_b bit7_b bit8_b bit9_b VDD VSS fuksa_cdac
Xcomp refside top vnb preen_b latch_b comp_i VDD VSS fuksa_comparator
Xbuf_comp comp_i VSS VSS VDD VDD COMP sky130_fd_sc_hd__buf_2

* Estimated wire loads, removed once the top level is drawn
* The force bus and ADCIN each run past all 25 switches, about 1 mm of
* metal2 at 0.2 fF/um.
Cw_sensor0  SENSOR0  VSS 100f
Cw_sensor1  SENSOR1  VSS 100f
Cw_sensor2  SENSOR2  VSS 100f
Cw_sensor3  SENSOR3  VSS 100f
Cw_sensor4  SENSOR4  VSS 100f
Cw_sensor5  SENSOR5  VSS 100f
Cw_sensor6  SENSOR6  VSS 100f
Cw_sensor7  SENSOR7  VSS 100f
Cw_sensor8  SENSOR8  VSS 100f
Cw_sensor9  SENSOR9  VSS 100f
Cw_sensor10 SENSOR10 VSS 100f
Cw_sensor11 SENSOR11 VSS 100f
Cw_sensor12 SENSOR12 VSS 100f
Cw_sensor13 SENSOR13 VSS 100f
Cw_sensor14 SENSOR14 VSS 100f
Cw_sensor15 SENSOR15 VSS 100f
Cw_sensor16 SENSOR16 VSS 100f
Cw_sensor17 SENSOR17 VSS 100f
Cw_sensor18 SENSOR18 VSS 100f
Cw_sensor19 SENSOR19 VSS 100f
Cw_sensor20 SENSOR20 VSS 100f
Cw_sensor21 SENSOR21 VSS 100f
Cw_sensor22 SENSOR22 VSS 100f
Cw_sensor23 SENSOR23 VSS 100f
Cw_refres   REFRES   VSS 100f
Cw_force    force    VSS 200f
Cw_adcin    adcin    VSS 200f
Cw_vcm      vcm      VSS 20f
Cw_vnb      vnb      VSS 20f

.ends fuksa_analog
