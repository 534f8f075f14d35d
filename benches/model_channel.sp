FUKSA model bench: two conversions of the whole channel on forced ranges
* ============================================================================
* model_channel.sp        Whole channel readings for the model agreement
* ============================================================================
.include build/netlist/kit_cells.spice
.include circuits/fuksa_analog.spice
.include circuits/fuksa_ctrl.spice

* Gear integration, because the latch decides in about 0.3 ns and trapezoidal
* steps across the LATCH edge ring.
.options method=gear
.options klu

* 10 kOhm on range 8, then 9 MOhm on range 0. The sensor and range_in change
* during the bit trials of the first conversion, while the DAC is steered to
* ground and the pin sits at 0 V.
.param tchange = 27u

* Supplies and references
Vdd     VDD     0       {vdd}
Vvref   vref_s  0       {vref}
Rvref   vref_s  vref    20
Ibias   VDD     ibias   1u
Ribias  VDD     ibias   100meg

* Sensor and reference pins, each with 3 pF of pin and sensor capacitance
Rsensor sensor  0       r = {time < tchange ? 10k : 9meg}
Csensor sensor  0       3p
Rref    refres  0       35k
Cref    refres  0       3p

* Logic inputs with real edges through a source resistance
Vstart  start_s 0       PULSE(0 {vdd} 2u 5n 5n 2u 32u)
Rstart  start_s start   1k
Cstart  start   0       50f
Vrst    rst_n   0       PWL(0 0 0.5u 0 0.51u {vdd})
Vforce  force   0       {vdd}
Vrin3   rin3    0       PWL(0 {vdd} {tchange} {vdd} {tchange+10n} 0)
Vlow    low     0       0

Xchannel sensor refres vref ibias
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 selref track sample
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 preen latch comp VDD 0 fuksa_analog

Xlogic rst_n start low force low low low rin3 low low comp
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 selref track sample
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 preen latch
+ range0 range1 range2 range3 over done fuksa_ctrl

.save v(done) v(over) v(range0) v(range1) v(range2) v(range3)
+ v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5) v(bit6) v(bit7) v(bit8) v(bit9)
+ v(track) v(sample) v(sensor)

* The second conversion ends near 561 us, and the next START comes at 578 us.
.control
set wr_singlescale
set wr_vecnames
tran 0.2u 570u 0 0.1u
wrdata model_channel.txt done over range0 range1 range2 range3 bit0 bit1 bit2 bit3 bit4
+ bit5 bit6 bit7 bit8 bit9 track sample sensor
.endc
.end
