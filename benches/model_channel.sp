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

* Sensor pin 5 and the reference pin, each with 3 pF of pin and sensor capacitance
Rsensor sensor  0       r = {time < tchange ? 10k : 9meg}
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

* Host START, the first from a pulse and the second 1.4 us after DONE rises,
* through an RC and two kit gates, as in the channel bench
Vfirst  first_s 0       PWL(0 0 2u 0 2.005u {vdd} 4u {vdd} 4.005u 0)
Rfirst  first_s first   1k
Cfirst  first   0       50f
Rhost   done    host    100k
Chost   host    0       20p
Xhostor first host 0 0 VDD VDD start_n sky130_fd_sc_hd__nor2_1
Xhostinv start_n 0 0 VDD VDD start sky130_fd_sc_hd__inv_1

* Other logic inputs
Vrst    rst_n   0       PWL(0 0 0.5u 0 0.51u {vdd})
Vforce  force   0       {vdd}
Vrin3   rin3    0       PWL(0 {vdd} {tchange} {vdd} {tchange+10n} 0)
Vlow    low     0       0
* Address 5 (ADDR0 and ADDR2 high), the sensor pin that the bench reads
Vaddr   addr    0       {vdd}

Xchannel sensor0 sensor1 sensor2 sensor3 sensor4 sensor sensor6 sensor7 sensor8 sensor9 sensor10 sensor11
+ sensor12 sensor13 sensor14 sensor15 sensor16 sensor17 sensor18 sensor19 sensor20 sensor21 sensor22 sensor23
+ refres vref ibias
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 selref pin0 pin1 pin2 pin3 pin4 track sample
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 preen latch comp VDD 0 fuksa_analog

Xlogic rst_n start addr low addr low low low force low low low rin3 low low comp
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 selref pin0 pin1 pin2 pin3 pin4 track sample
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 preen latch done fuksa_ctrl

.save v(done) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8)
+ v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5) v(bit6) v(bit7) v(bit8) v(bit9)
+ v(track) v(sample) v(sensor)

* The run stops 0.5 us after the second DONE rises, before the host starts a
* third conversion. The stop time only bounds the two conversions.
* The step cap of 1 us lets the steps grow through the 512 us range-0
* window. The logic's step guards put a breakpoint ahead of every output
* change, and the two conversions read the same codes and pin voltages as at
* the channel bench's 0.3 us.
.control
set wr_singlescale
set wr_vecnames
stop when v(done) > 0.9
tran 0.2u 600u 0 1u
delete all
stop when v(done) < 0.9
resume
delete all
stop when v(done) > 0.9
resume
let later = time[length(time) - 1] + 0.5u
delete all
stop when time > $&later
resume
let steps = length(time)
echo steps = $&steps
wrdata model_channel.txt done en0 en1 en2 en3 en4 en5 en6 en7 en8 bit0 bit1 bit2 bit3
+ bit4 bit5 bit6 bit7 bit8 bit9 track sample sensor
.endc
.end
