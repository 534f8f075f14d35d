FUKSA channel reading through the range control
* ============================================================================
* channel.sp              Whole channel on transistors with the logic
* ============================================================================

.include build/netlist/kit_cells.spice
.include circuits/fuksa_analog.spice
.include circuits/fuksa_ctrl.spice

* Gear integration, because the latch decides in about 0.3 ns and trapezoidal
* steps across the LATCH edge ring. It also halves the run time here.
.options method=gear
.options klu

* start range
* 10 kOhm and 9 MOhm, whose settling the rows count, start at the range
* farther from their own. Every other sensor starts at the range whose code
* lies in the hold band, to save the conversions before it.
.param own_range   = {max(0, min(8, floor(ln(1000 / (rsensor * 102.4u)) / ln(2))))}
.param start_range = {rsensor < 2e4 ? 0 : rsensor > 5e6 ? 8 : own_range}

* Supplies and references
Vdd     VDD     0       {vdd}
Vvref   vref_s  0       {vref}
Rvref   vref_s  vref    20
Ibias   VDD     ibias   1u
Ribias  VDD     ibias   100meg

* Sensor pin 5 and the reference pin, each with 3 pF of pin and sensor capacitance
Rsensor sensor  0       {rsensor}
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

* Host START, the first from a pulse and each later one 1.4 us after DONE
* rises, through an RC and two kit gates. A free-running START train would
* cut the step at every edge while a range settles.
Vfirst  first_s 0       PWL(0 0 2u 0 2.005u {vdd} 4u {vdd} 4.005u 0)
Rfirst  first_s first   1k
Cfirst  first   0       50f
Rhost   done    host    100k
Chost   host    0       20p
Xhostor first host 0 0 VDD VDD start_n sky130_fd_sc_hd__nor2_1
Xhostinv start_n 0 0 VDD VDD start sky130_fd_sc_hd__inv_1

* Other logic inputs
Vrst    rst_n   0       PWL(0 0 0.5u 0 0.51u {vdd})
Vforce  force   0       PWL(0 {vdd} 6u {vdd} 6.01u 0)
Vrin0   rin0    0       {(floor(start_range) - 2 * floor(start_range / 2)) * vdd}
Vrin1   rin1    0       {(floor(start_range / 2) - 2 * floor(start_range / 4)) * vdd}
Vrin2   rin2    0       {(floor(start_range / 4) - 2 * floor(start_range / 8)) * vdd}
Vrin3   rin3    0       {floor(start_range / 8) * vdd}
Vlow    low     0       0
* Address 5 (ADDR0 and ADDR2 high), the sensor pin that the bench reads
Vaddr   addr    0       {vdd}

Xchannel sensor0 sensor1 sensor2 sensor3 sensor4 sensor sensor6 sensor7 sensor8 sensor9 sensor10 sensor11
+ sensor12 sensor13 sensor14 sensor15 sensor16 sensor17 sensor18 sensor19 sensor20 sensor21 sensor22 sensor23
+ refres vref ibias
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 selref pin0 pin1 pin2 pin3 pin4 track sample
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 preen latch comp VDD 0 fuksa_analog

Xlogic rst_n start addr low addr low low low force rin0 rin1 rin2 rin3 low low comp
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 selref pin0 pin1 pin2 pin3 pin4 track sample
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 preen latch done fuksa_ctrl

.save v(done) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8)
+ v(bit0) v(bit1) v(bit2) v(bit3) v(bit4) v(bit5) v(bit6) v(bit7) v(bit8) v(bit9)
+ v(track) v(sample) v(sensor) v(xchannel.vb)

* The run pauses when SAMPLE falls, where EN still gives the range, and 0.5 us
* after DONE rises, where the bits are settled and the host has not yet raised
* START again. It stops after the first conversion that holds its range, or
* after six. The stop time only bounds six conversions on range 0.
.control
set wr_singlescale
set wr_vecnames

* step cap and tolerance
* The logic's step guards in fuksa_ctrl.spice keep every output change clear
* of a time reversal, so the step may reach 1 us while a range settles. The
* convergence runs (make convergence) set the two variables below.
set step_cap = 1u
if $?convergence_step_cap
  set step_cap = $convergence_step_cap
end
if $?convergence_reltol
  option reltol = $convergence_reltol
end

let count = 0
stop when v(sample) > 0.9
tran 0.2u 3.3m 0 $step_cap
while count < 6
  let last = length(time) - 1
  if time[last] > 3.29m
    break
  end

  * range
  delete all
  stop when v(sample) < 0.9
  resume
  let last = length(time) - 1
  let rng = (v(en0)[last] gt 0.9) + (v(en1)[last] gt 0.9) + (v(en2)[last] gt 0.9)
  let rng = rng + (v(en3)[last] gt 0.9) + (v(en4)[last] gt 0.9) + (v(en5)[last] gt 0.9)
  let rng = rng + (v(en6)[last] gt 0.9) + (v(en7)[last] gt 0.9) + (v(en8)[last] gt 0.9) - 1

  * result
  delete all
  stop when v(done) > 0.9
  resume
  let last = length(time) - 1
  let later = time[last] + 0.5u
  delete all
  stop when time > $&later
  resume
  let last = length(time) - 1
  let code = (v(bit0)[last] gt 0.9) + 2 * (v(bit1)[last] gt 0.9) + 4 * (v(bit2)[last] gt 0.9)
  let code = code + 8 * (v(bit3)[last] gt 0.9) + 16 * (v(bit4)[last] gt 0.9)
  let code = code + 32 * (v(bit5)[last] gt 0.9) + 64 * (v(bit6)[last] gt 0.9)
  let code = code + 128 * (v(bit7)[last] gt 0.9) + 256 * (v(bit8)[last] gt 0.9)
  let code = code + 512 * (v(bit9)[last] gt 0.9)
  let count = count + 1
  echo conversion $&count range $&rng code $&code

  * hold
  let held = (code lt 1020) and ((code ge 450) or (rng eq 8)) and ((code le 1000) or (rng eq 0))
  if held or (count ge 6)
    break
  end

  * next conversion
  delete all
  stop when v(sample) > 0.9
  resume
end
let steps = length(time)
echo steps = $&steps
rusage time
wrdata channel.txt done en0 en1 en2 en3 en4 en5 en6 en7 en8 bit0 bit1 bit2 bit3 bit4 bit5
+ bit6 bit7 bit8 bit9 track sample sensor v(xchannel.vb)
.endc

.end
