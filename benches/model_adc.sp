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

* Twelve conversions on range 8, one every 32 us. The input steps during
* the bit trials of the conversion before. Four inputs sit near each of the
* codes 262, 512 and 921, a quarter LSB apart in their fractions, so that
* each group fixes the transfer to an eighth of an LSB wherever the gain
* puts it, and the groups take turns so that no fraction follows the code.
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

* front end as in the analog top, without the DAC
Xbuf_selref SELREF VSS VSS VDD VDD selref_b sky130_fd_sc_hd__buf_2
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
Xmux sensor refres adcin selref_b track_b VDD VSS fuksa_mux
Xcdac adcin top refside vref vcm track_b sample_b
+ bit0_b bit1_b bit2_b bit3_b bit4_b bit5_b bit6_b bit7_b bit8_b bit9_b VDD VSS fuksa_cdac
Xcomp refside top vnb preen_b latch_b comp_i VDD VSS fuksa_comparator
Xbuf_comp comp_i VSS VSS VDD VDD comp sky130_fd_sc_hd__buf_2

Cw_sensor sensor VSS 100f
Cw_refres refres VSS 100f
Cw_adcin  adcin  VSS 50f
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
tran 0.2u 387u 0 0.1u
wrdata model_adc.txt done en0 en1 en2 en3 en4 en5 en6 en7 en8 bit0 bit1 bit2 bit3 bit4
+ bit5 bit6 bit7 bit8 bit9 track sample sensor
.endc
.end
