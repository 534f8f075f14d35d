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

* Sensor on pin 5 on its settled range, held by force_range at range 8
Rsensor sensor  0       10k
Csensor sensor  0       3p
Rref    refres  0       35k
Cref    refres  0       3p

* The 23 other sensor pins, each with a 100 kOhm sensor and 3 pF. A mid-range
* sensor takes the charge of an unselected pin away in 0.3 us, so every
* unselected pin stays near 0 V, as the mux's leakage figure assumes.
Rs0     sensor0  0       100k
Cs0     sensor0  0       3p
Rs1     sensor1  0       100k
Cs1     sensor1  0       3p
Rs2     sensor2  0       100k
Cs2     sensor2  0       3p
Rs3     sensor3  0       100k
Cs3     sensor3  0       3p
Rs4     sensor4  0       100k
Cs4     sensor4  0       3p
Rs6     sensor6  0       100k
Cs6     sensor6  0       3p
Rs7     sensor7  0       100k
Cs7     sensor7  0       3p
Rs8     sensor8  0       100k
Cs8     sensor8  0       3p
Rs9     sensor9  0       100k
Cs9     sensor9  0       3p
Rs10    sensor10 0       100k
Cs10    sensor10 0       3p
Rs11    sensor11 0       100k
Cs11    sensor11 0       3p
Rs12    sensor12 0       100k
Cs12    sensor12 0       3p
Rs13    sensor13 0       100k
Cs13    sensor13 0       3p
Rs14    sensor14 0       100k
Cs14    sensor14 0       3p
Rs15    sensor15 0       100k
Cs15    sensor15 0       3p
Rs16    sensor16 0       100k
Cs16    sensor16 0       3p
Rs17    sensor17 0       100k
Cs17    sensor17 0       3p
Rs18    sensor18 0       100k
Cs18    sensor18 0       3p
Rs19    sensor19 0       100k
Cs19    sensor19 0       3p
Rs20    sensor20 0       100k
Cs20    sensor20 0       3p
Rs21    sensor21 0       100k
Cs21    sensor21 0       3p
Rs22    sensor22 0       100k
Cs22    sensor22 0       3p
Rs23    sensor23 0       100k
Cs23    sensor23 0       3p

* The logic's PIN outputs select pin 5, the address that the bench gives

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

Xchannel sensor0 sensor1 sensor2 sensor3 sensor4 sensor sensor6 sensor7 sensor8 sensor9 sensor10 sensor11
+ sensor12 sensor13 sensor14 sensor15 sensor16 sensor17 sensor18 sensor19 sensor20 sensor21 sensor22 sensor23
+ refres vref ibias
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 selref pin0 pin1 pin2 pin3 pin4 track sample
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
