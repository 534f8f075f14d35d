FUKSA channel power at 1 kS/s with a 10 kOhm sensor
* ============================================================================
* power.sp                Average power over one 1 ms frame
* ============================================================================

.include build/netlist/kit_cells.spice
.include circuits/fuksa_analog.spice
.include circuits/fuksa_ctrl.spice

* Gear integration, because the latch decides in about 0.3 ns and trapezoidal
* steps across the LATCH edge ring. It also halves the run time here.
.options method=gear
.options klu

* Supplies and references
Vdd     VDD     0       {vdd}
Vvref   vref_s  0       {vref}
Rvref   vref_s  vref    20
Ibias   VDD     ibias   1u
Ribias  VDD     ibias   100meg

* Sensor on its settled range, held by force_range at range 8
Rsensor sensor  0       10k
Csensor sensor  0       3p
Rref    refres  0       35k
Cref    refres  0       3p

* START at 1 kHz with real edges through a source resistance, the rate at
* which the power row is stated
Vstart  start_s 0       PULSE(0 {vdd} 5u 5n 5n 2u 1m)
Rstart  start_s start   1k
Cstart  start   0       50f
Vrst    rst_n   0       PWL(0 0 0.5u 0 0.51u {vdd})
Vhigh   high    0       {vdd}
Vlow    low     0       0
* Address 5 (ADDR0 and ADDR2 high), the sensor pin that the bench reads
Vaddr   addr    0       {vdd}

Xchannel sensor refres vref ibias
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 selref track sample
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 preen latch comp VDD 0 fuksa_analog

Xlogic rst_n start addr low addr low low low high low low low high low low comp
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 selref pin0 pin1 pin2 pin3 pin4 track sample
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 preen latch done fuksa_ctrl

.save i(vdd) i(vvref)

* The step cap is 1 us, because between conversions nothing moves and the
* logic's step guards keep every output change apart from the large steps.
.control
set wr_singlescale
set wr_vecnames
tran 0.5u 1.01m 0 1u
let steps = length(time)
echo steps = $&steps
rusage time
wrdata power.txt i(vdd) i(vvref)
.endc

.end
