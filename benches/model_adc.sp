FUKSA model bench: ADC conversions of a stepped DC input
* ============================================================================
* model_adc.sp            ADC transfer from the logic-driven front end
* ============================================================================
.include build/netlist/kit_cells.spice
.include circuits/fuksa_ctrl.spice

* Gear integration, because the latch decides in about 0.3 ns and trapezoidal
* steps across the LATCH edge ring.
.options method=gear
.options klu

* Eight conversions on range 8, one every 32 us. The input steps during
* the bit trials of the conversion before. Three inputs sit near each of
* the codes 262 and 512 and two near 921, a quarter LSB apart in their
* fractions, so that each group fixes the transfer to a quarter of an LSB
* wherever the gain puts it, and the groups take turns so that no fraction
* follows the code. The PWL holds four more inputs that the run stops
* before; each conversion costs about 2,000 steps in its bit trials.
.param lsb    = {vref / 1024}
.param period = 32u
.param tstep  = 27u

* supplies, reference and bench current
Vdd    VDD    0      {vdd}
Vvref  vref_s 0      {vref}
Rvref  vref_s vref   20
Ibias  VDD    ibias  1u
Ribias VDD    ibias  100meg

* input through 10 kOhm, and the reference pin loaded as the unselected one
Vin    in_s   0      PWL(0 {261.125*lsb}
+ {tstep}              {261.125*lsb} {tstep+10n}              {512.375*lsb}
+ {tstep+1*period}     {512.375*lsb} {tstep+1*period+10n}     {921.625*lsb}
+ {tstep+2*period}     {921.625*lsb} {tstep+2*period+10n}     {262.375*lsb}
+ {tstep+3*period}     {262.375*lsb} {tstep+3*period+10n}     {513.625*lsb}
+ {tstep+4*period}     {513.625*lsb} {tstep+4*period+10n}     {922.875*lsb}
+ {tstep+5*period}     {922.875*lsb} {tstep+5*period+10n}     {263.625*lsb}
+ {tstep+6*period}     {263.625*lsb} {tstep+6*period+10n}     {514.875*lsb}
+ {tstep+7*period}     {514.875*lsb} {tstep+7*period+10n}     {919.125*lsb}
+ {tstep+8*period}     {919.125*lsb} {tstep+8*period+10n}     {264.875*lsb}
+ {tstep+9*period}     {264.875*lsb} {tstep+9*period+10n}     {511.125*lsb}
+ {tstep+10*period}    {511.125*lsb} {tstep+10*period+10n}    {920.375*lsb})
Rin    in_s   sensor 10k
Csen   sensor 0      3p
Rref   refres 0      35k
Cref   refres 0      3p

* the 23 other sensor pins, each with a 100 kOhm sensor and 3 pF
Rs0    sensor0  0      100k
Cs0    sensor0  0      3p
Rs1    sensor1  0      100k
Cs1    sensor1  0      3p
Rs2    sensor2  0      100k
Cs2    sensor2  0      3p
Rs3    sensor3  0      100k
Cs3    sensor3  0      3p
Rs4    sensor4  0      100k
Cs4    sensor4  0      3p
Rs6    sensor6  0      100k
Cs6    sensor6  0      3p
Rs7    sensor7  0      100k
Cs7    sensor7  0      3p
Rs8    sensor8  0      100k
Cs8    sensor8  0      3p
Rs9    sensor9  0      100k
Cs9    sensor9  0      3p
Rs10   sensor10 0      100k
Cs10   sensor10 0      3p
Rs11   sensor11 0      100k
Cs11   sensor11 0      3p
Rs12   sensor12 0      100k
Cs12   sensor12 0      3p
Rs13   sensor13 0      100k
Cs13   sensor13 0      3p
Rs14   sensor14 0      100k
Cs14   sensor14 0      3p
Rs15   sensor15 0      100k
Cs15   sensor15 0      3p
Rs16   sensor16 0      100k
Cs16   sensor16 0      3p
Rs17   sensor17 0      100k
Cs17   sensor17 0      3p
Rs18   sensor18 0      100k
Cs18   sensor18 0      3p
Rs19   sensor19 0      100k
Cs19   sensor19 0      3p
Rs20   sensor20 0      100k
Cs20   sensor20 0      3p
Rs21   sensor21 0      100k
Cs21   sensor21 0      3p
Rs22   sensor22 0      100k
Cs22   sensor22 0      3p
Rs23   sensor23 0      100k
Cs23   sensor23 0      3p

* logic inputs with real edges through a source resistance, range 8 forced
Vstart start_s 0     PULSE(0 {vdd} 2u 5n 5n 2u {period})
Rstart start_s start 1k
Cstart start   0     50f
Vrst   rst_n   0     PWL(0 0 0.5u 0 0.51u {vdd})
Vforce force   0     {vdd}
Vrin3  rin3    0     {vdd}
Vlow   low     0     0
* address 5 (ADDR0 and ADDR2 high), the sensor pin that the bench reads
Vaddr  addr    0     {vdd}

* The logic's PIN outputs select pin 5, the address that the bench gives

* front end as in the analog top, without the DAC. The force bus is its own
* node, apart from the logic input force (FORCE_RANGE).
Xbuf_selref SELREF VSS VSS VDD VDD selref_b sky130_fd_sc_hd__buf_2
Xbuf_pin0   PIN0   VSS VSS VDD VDD pin0_b   sky130_fd_sc_hd__buf_2
Xbuf_pin1   PIN1   VSS VSS VDD VDD pin1_b   sky130_fd_sc_hd__buf_2
Xbuf_pin2   PIN2   VSS VSS VDD VDD pin2_b   sky130_fd_sc_hd__buf_2
Xbuf_pin3   PIN3   VSS VSS VDD VDD pin3_b   sky130_fd_sc_hd__buf_2
Xbuf_pin4   PIN4   VSS VSS VDD VDD pin4_b   sky130_fd_sc_hd__buf_2
Xbuf_track  TRACK  VSS VSS VDD VDD track_b  sky130_fd_sc_hd__buf_2
Xbuf_sample SAMPLE VSS VSS VDD VDD sample_b sky130_fd_sc_hd__buf_2
Xbuf_bit0   BIT0   VSS VSS VDD VDD bit0_b   sky130_fd_sc_hd__buf_2
Xbuf_bit1   BIT1   VSS VSS VDD VDD bit1_b   sky130_fd_sc_hd__buf_2
Xbuf_bit2   BIT2   VSS VSS VDD VDD bit2_b   sky130_fd_sc_hd__buf_2
Xbuf_bit3   BIT3   VSS VSS VDD VDD bit3_b   sky130_fd_sc_hd__buf_2
Xbuf_bit4   BIT4   VSS VSS VDD VDD bit4_b   sky130_fd_sc_hd__buf_2
Xbuf_bit5   BIT5   VSS VSS VDD VDD bit5_b   sky130_fd_sc_hd__buf_2
Xbuf_bit6   BIT6   VSS VSS VDD VDD bit6_b   sky130_fd_sc_hd__buf_2
Xbuf_bit7   BIT7   VSS VSS VDD VDD bit7_b   sky130_fd_sc_hd__buf_2
Xbuf_bit8   BIT8   VSS VSS VDD VDD bit8_b   sky130_fd_sc_hd__buf_2
Xbuf_bit9   BIT9   VSS VSS VDD VDD bit9_b   sky130_fd_sc_hd__buf_2
Xbuf_preen  PREEN  VSS VSS VDD VDD preen_b  sky130_fd_sc_hd__buf_2
Xbuf_latch  LATCH  VSS VSS VDD VDD latch_b  sky130_fd_sc_hd__buf_2
Vvss   VSS 0 0

Xbias ibias vc vb vcm vnb VDD VSS fuksa_bias
Xmux sensor0 sensor1 sensor2 sensor3 sensor4 sensor sensor6 sensor7 sensor8 sensor9 sensor10 sensor11
+ sensor12 sensor13 sensor14 sensor15 sensor16 sensor17 sensor18 sensor19 sensor20 sensor21 sensor22 sensor23
+ refres bus adcin selref_b pin0_b pin1_b pin2_b pin3_b pin4_b track_b VDD VSS fuksa_mux
Xcdac adcin top refside vref vcm track_b sample_b
+ bit0_b bit1_b bit2_b bit3_b bit4_b bit5_b bit6_b bit7_b bit8_b bit9_b VDD VSS fuksa_cdac
Xcomp refside top vnb preen_b latch_b comp_i VDD VSS fuksa_comparator
Xbuf_comp comp_i VSS VSS VDD VDD comp sky130_fd_sc_hd__buf_2

Cw_sensor sensor VSS 100f
Cw_refres refres VSS 100f
Cw_s0     sensor0  VSS 100f
Cw_s1     sensor1  VSS 100f
Cw_s2     sensor2  VSS 100f
Cw_s3     sensor3  VSS 100f
Cw_s4     sensor4  VSS 100f
Cw_s6     sensor6  VSS 100f
Cw_s7     sensor7  VSS 100f
Cw_s8     sensor8  VSS 100f
Cw_s9     sensor9  VSS 100f
Cw_s10    sensor10 VSS 100f
Cw_s11    sensor11 VSS 100f
Cw_s12    sensor12 VSS 100f
Cw_s13    sensor13 VSS 100f
Cw_s14    sensor14 VSS 100f
Cw_s15    sensor15 VSS 100f
Cw_s16    sensor16 VSS 100f
Cw_s17    sensor17 VSS 100f
Cw_s18    sensor18 VSS 100f
Cw_s19    sensor19 VSS 100f
Cw_s20    sensor20 VSS 100f
Cw_s21    sensor21 VSS 100f
Cw_s22    sensor22 VSS 100f
Cw_s23    sensor23 VSS 100f
Cw_bus    bus    VSS 200f
Cw_adcin  adcin  VSS 200f
Cw_vcm    vcm    VSS 20f
Cw_vnb    vnb    VSS 20f

* The DAC lines of the logic are left without a load, as the DAC is not here.
Xlogic rst_n start addr low addr low low low force low low low rin3 low low comp
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 SELREF pin0 pin1 pin2 pin3 pin4 TRACK SAMPLE
+ BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 PREEN LATCH done fuksa_ctrl

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(done) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8)
+ v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5) v(bit6) v(bit7) v(bit8) v(bit9)
+ v(track) v(sample) v(sensor)
tran 0.2u 259u 0 0.1u
wrdata model_adc.txt done en0 en1 en2 en3 en4 en5 en6 en7 en8 bit0 bit1 bit2 bit3 bit4
+ bit5 bit6 bit7 bit8 bit9 track sample sensor
.endc
.end
