# FUKSA resistive-sensor readout channel

FUKSA reads 24 chemiresistors between 10 kOhm and 9 MOhm on SKY130, one at a
time through an input mux, and returns a range and a 10-bit code for each.
A logarithmic current-steering DAC of 256 leakage-blocking unit cells
forces one of nine binary currents,
I(k) = 100 nA x 2^k for k = 0 to 8, into the sensor. A 10-bit SAR ADC with a
1.0 V full scale from the bench reference reads the sensor voltage, and the
logic picks the next range from the present code. The uncalibrated reading is
R = code x VREF / 1024 / I(k). Analog and logic run from one 1.8 V supply
(1.62 V to 1.98 V) over 0 C to 70 C. The DAC array is drawn in Magic as a
common-centroid array with a ring of dummy cells, and every row that holds it
runs on its extraction. The other analog blocks are schematics, and the logic
runs in ngspice through d_cosim. doc/datasheet.rst is the datasheet.

## 1. Block diagram

Every control line from the logic enters the analog part through a kit
buffer (sky130_fd_sc_hd__buf_2), and so does COMP on its way back.

```
IBIAS --> [fuksa_bias] --VC,VB--> [fuksa_dac_drive] --GS,GR,GD[8:0]--> [fuksa_dac_array]
              |                        ^ EN[8:0], SELREF                  | OUTS (force bus) | OUTR
              +--VCM, VNB              |                                  |                  |
                                       |      [fuksa_mux: force switch and sense switch per pin,
                                       |       decode of SELREF and PIN[4:0]]
                                       |        |          |                      |
                                       |    SENSOR0 ... SENSOR23               REFRES
                                       |                   | ADCIN
START, ADDRESS[5:0] --> [fuksa_ctrl, d_cosim] --BIT[9:0], TRACK, SAMPLE--> [fuksa_cdac, 1,024 MIM units]
              ^                        |  PIN[4:0], PREEN, LATCH          | TOP, REFSIDE
              +-------- COMP ----------+----------------> [fuksa_comparator: preamp, preamp, StrongARM]
```

## 2. Results

The table gives each row of the specification and of the project with its
limit and its worst figure. The figures come from one CI run on a clean
clone of commit 49eab27 under a folder with capitals, on 2026-12-24
(`.ci/run` with an empty HOME, which runs `signoff run` on
signoff/fuksa.toml and signoff/dac_array.toml and ends in SIGNOFF PASS on
both), called the CI run below; section 6.1 gives its times. Later commits
change only documents and signoff/pending. In
the source column, "extracted array"
means that the DAC array is simulated from its Magic extraction
(capacitance only) while the bias, drive, mux, cdac, comparator and kit
buffers are schematics. "Model" means the Python channel model, built at
each corner from block simulations of that corner. Rows marked "project"
are the project's own. Every row is met. signoff/pending holds one row,
the on-chip reference resistors, which are not built yet (section 7).

| Row | Limit | Figure | Worst corner | Source | Run |
|---|---|---|---|---|---|
| dac_ratio, level ratio error before calibration | 3 % max | 0.0064 % | ff_70C_1v98 | extracted array | CI run, dac bench |
| dac_ratio_mismatch, the same under mismatch | 3 % max | 0.92 % | tt_27C_1v80, worst of 10 samples | extracted array | CI run, dac bench |
| array_ratio, the drawn array alone | 3 % max | 0.0064 % | ff_70C_1v98 | extracted array | CI run, array bench of dac_array |
| dac_leakage, all cells off | 2 nA max | 0.0065 nA | ff_70C_1v98 | extracted array | CI run, leakage bench |
| comparator_offset, one sigma | 4 mV max | 1.28 mV | tt_27C_1v80, 30 samples | schematic | CI run, comparator bench |
| read_error_typical, 10 k, 100 k, 1 M and 9 MOhm | 5 % max | 0.91 % (at 9 MOhm) | tt_27C_1v80 | extracted array | CI run, channel bench |
| read_error, 10 k and 9 MOhm | 5 % max | 1.09 % (at 10 kOhm) | ff_70C_1v98 | extracted array | CI run, channel bench |
| range_settling, from the opposite-end range | 3 max | 3 conversions (at 10 kOhm) | every corner | extracted array | CI run, channel bench |
| power, 1 kS/s with 10 kOhm | 120 uW max | 77.8 uW | tt_27C_1v80 | extracted array | CI run, power bench |
| sensor_drift (project), 4 us before SAMPLE | 0.05 % max | 0.0040 % (at 9 MOhm) | ss_0C_1v62 | extracted array | CI run, channel bench |
| switch_settling (project), DAC current 16 us after a range step or a SELREF change, 128 us after an open pin | 0.05 % max | 0.033 % (SELREF change) | ss_0C_1v62 | extracted array | CI run, switching bench |
| pin_capacitance (project), SENSOR while tracking | 6 pF max | 4.25 pF | ss_0C_1v62 | extracted array | CI run, pins bench |
| mux_bus_voltage (project), force bus at 25.6 uA, pin 0 to 1.0 V | 1.05 V max | 1.031 V | ss_0C_1v62 | extracted array | CI run, mux bench |
| mux_delivered_current (project), current into the pin against its current into 0 V | 0.1 % max | 0.025 % | ff_70C_1v98 | extracted array | CI run, mux bench |
| mux_leakage (project), off devices on the force bus and ADCIN at 0.9 V | 1 nA max | 0.194 nA | ff_70C_1v98 | schematic | CI run, mux bench |
| input_load (project), current that the tracking ADC input draws from the read pin | 1 nA max | 0.224 nA | ff_70C_1v98 | schematic | CI run, input bench |
| array_gs_lines (project), GS line set | 1.5 pF max | 0.784 pF | any | extracted array | CI run, lines bench of dac_array |
| array_gr_lines (project), GR line set | 1.5 pF max | 0.977 pF | any | extracted array | CI run, lines bench of dac_array |
| array_gd_lines (project), GD line set | 1.5 pF max | 0.990 pF | any | extracted array | CI run, lines bench of dac_array |
| array_vc_outputs (project), VC to OUTS and OUTR | 10 fF max | 3.33 fF | any | extracted array | CI run, lines bench of dac_array |
| DRC and LVS of the array | 0 errors, match | 0 errors, match | | layout | CI run, dac_array |
| calibrated_error, 10 kOhm to 9 MOhm, comparator offset at plus and minus 12 mV | 2 % max | 0.400 % (at 265 kOhm, range 4) | ff_70C_1v98 | model | CI run, model bench |
| calibrated_error_stretch (stretch) | 1 % max | 0.400 % | ff_70C_1v98 | model | CI run, model bench |
| adc_enob (stretch) | 9.3 bit min | 9.85 bit | ff_70C_1v98 | model | CI run, model bench |
| model_agreement, uncalibrated 10 kOhm and 9 MOhm | 0.5 % max | 0.38 % (10 kOhm, codes 264 and 265) | ff_70C_1v98 | model against the channel on the extracted array | CI run, model bench |
| model_pin_agreement (project), sampled pin voltage | 0.1 % max | 0.042 % (at 9 MOhm) | ss_0C_1v62 | model against the channel on the extracted array | CI run, model bench |
| model_settling (project), every resistance, start, level pattern, offset and change, and each pin of a 24-pin scan | 5 max | 5 conversions | every corner | model | CI run, model bench |
| model_range_revisits (project) | 0 max | 0 | every corner | model | CI run, model bench |
| logic_bench, failed checks | 0 max | 0 | no analog corner | RTL in Icarus | CI run, logic bench |
| logic_bench_size, conversions compared | 200 min | 12951 | no analog corner | RTL in Icarus | CI run, logic bench |
| logic_reset, outputs unknown after reset | 0 max | 0 (54484 checks, 19 resets) | no analog corner | RTL in Icarus | CI run, reset bench |
| flow_routing, routing violations | 0 max | 0 | | routed logic | CI run, flow bench |
| flow_antenna (project), antenna violations | 0 max | 0 | | routed logic | CI run, flow bench |
| flow_max_slew, flow_max_capacitance, flow_max_fanout (project) | 0 max | 0, 0, 0 | both libraries | routed logic | CI run, flow bench |
| flow_setup_slack, 5 % derate | 0 ns min | 296.70 ns | ss_n40C_1v60 library | routed logic | CI run, flow bench |
| flow_hold_slack, 5 % derate | 0 ns min | 0.1664 ns | ff_n40C_1v95 library | routed logic | CI run, flow bench |

All four planted faults are caught in the CI run. A cascode-bias resistor
entered at a tenth of its length in every leg of the VB generator
(tests/cases/faults/short_cascode_resistor.patch) raises the leakage to
28.06 nA at ff_70C_1v98 and fails dac_leakage. One cell of a group 8 row
drawn on the group 7 lines (tests/cases/faults/array_cell_on_wrong_group.patch)
fails LVS. The PMOS gate of the reference sense switch decoded from the
inverted select, as the sensor switch's is
(tests/cases/faults/reference_switch_decode.patch), connects the reference
pin's 35 kOhm to ADCIN while a sensor pin is read, and the input bench reads
a load of 5374 nA to 13210 nA (worst at ff_70C_1v98) against input_load's
1 nA. The model takes that load into its readings: the same patch applied to
a copy of commit e74efdc and run outside CI with `signoff sim
signoff/fuksa.toml model --corner tt_27C_1v80` moves calibrated_error to
98.6 % and model_agreement to 5.03 %. A step limit of 960 in place of 940 in the range rule
(tests/cases/faults/step_limit_960.patch) gives 444 failed checks in the
logic bench.

### 2.1 Channel readings

The channel bench reads pin 5 through the mux, with a 100 kOhm sensor and
3 pF on each of the other 23 pins, the logic's address at 5 and its PIN
outputs driving the mux. 10 kOhm and 9 MOhm, whose settling the rows count,
start at the range farther from their own; 100 kOhm and 1 MOhm, which no
row asks to start from the opposite end, start at their own range. Each run
goes on until a conversion reads a code that holds its range, at most six
conversions. START comes from DONE as a host would give it, and each run
prints its accepted step count. The table gives the conversions of the CI
run as range:code, the uncalibrated reading error of the last one, the rise
of the cascode gate bias VB after TRACK rises (VB kick) and the drift of the
sensor voltage over the 4 us before SAMPLE falls, all on the extracted
array.

| Corner | Sensor | Conversions | Error | VB kick | Drift | Steps |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 10 kOhm | 0:0, 5:32, 8:264 | 0.71 % | 52.9 mV | 0.0009 % | 5896 |
| tt_27C_1v80 | 100 kOhm | 6:661 | 0.86 % | 19.1 mV | 0.0011 % | 1969 |
| tt_27C_1v80 | 1 MOhm | 3:826 | 0.83 % | 4.8 mV | 0.0193 % | 1981 |
| tt_27C_1v80 | 9 MOhm | 8:1023, 0:930 | 0.91 % | 0.9 mV | 0.0028 % | 4136 |
| ss_0C_1v62 | 10 kOhm | 0:0, 5:32, 8:263 | 0.33 % | 56.1 mV | 0.0017 % | 5750 |
| ss_0C_1v62 | 9 MOhm | 8:1023, 0:927 | 0.59 % | 1.0 mV | 0.0040 % | 3972 |
| ff_70C_1v98 | 10 kOhm | 0:0, 5:32, 8:265 | 1.09 % | 46.6 mV | 0.0004 % | 5845 |
| ff_70C_1v98 | 9 MOhm | 8:1023, 0:931 | 1.02 % | 0.8 mV | 0.0015 % | 4094 |

### 2.2 Switching transients

A change of range or of SELREF switches up to nine gate lines at once, whose
charge lifts VB. The switching bench (bias, drive, mux and extracted array,
each output loaded as in the channel with 10 kOhm on pin 5, and ADCIN loaded
with the tracking cdac's 2.4 pF) steps range 0 to range 8, switches SELREF
to the reference and back, then selects the open pin 4 and returns to
pin 5, all on range 8. It compares the output current 16 us after each
range or SELREF change, the settling floor of the upper ranges, and 128 us
after the return from the open pin, with its value at the end of the
window. The table gives the CI run.

| Corner | Range 0 to 8, 16 us | VB kick | SELREF change, worst, 16 us | VB kick | Open pin to pin 5, 128 us | Open bus | Steps |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0.0031 % | 52.0 mV | 0.029 % | 65.1 mV | 0.0028 % | 1.80 V | 1213 |
| ss_0C_1v62 | 0.0039 % | 55.2 mV | 0.033 % | 69.3 mV | 0.0021 % | 1.62 V | 1226 |
| ff_70C_1v98 | 0.0025 % | 45.7 mV | 0.021 % | 57.0 mV | 0.0037 % | 1.93 V | 1200 |

The error after a range or SELREF change comes from VC, which the replica
loop pulls down while VB is high and which recovers with the loop's time
constant of about 15 us. With the first VB generator of one 2 uA leg, VB
returned with a time constant of about 6 us and the error at 16 us was
0.064 % to 0.083 %. The generator now has four equal legs, which return VB
in 1.3 us to 1.8 us (doc/failures.rst).

An open pin lets the force bus rise to VDD (the open-bus column), which
puts the selected M1 devices in triode and pulls VC. With a clamp that held
the bus at 1.68 V, the current into the loaded pin selected next read
9.2 % high 16 us after the change at tt_27C_1v80. No clamp gated from the
existing biases kept M1 in saturation without failing a mux row at one
supply end (three tried), and the first clamp drew 4.4 nA from a 1.0 V pin
at ss_0C_1v62 and was removed (doc/failures.rst). So the logic settles the
conversion after any over-range reading for at least 128 cycles, and the
bench reads the current there.

### 2.3 ADC offset and gain

The model bench fits the ADC's gain and offset to a transient of the mux,
cdac and comparator at each corner. Until the reference-side hold was built
from the top plate's units, it was one 32 um x 32 um MIM, 10 % to 34 %
smaller than the top plate. The table gives the fit with one hold MIM and
with 1,025 hold units, each with the eight conversions that the model then
used (the CI run of commit 885e1c5, and the same model bench outside CI on
commit c0a0c9c with `signoff sim signoff/fuksa.toml model --corner
tt_27C_1v80,ss_0C_1v62,ff_70C_1v98`), the twelve-conversion fit with 1,025
hold units (model bench of commit 74dad8f), and the present fit of eight conversions in three groups a
quarter LSB apart with 1,024 hold units in the CI run. The twelve
conversions cost the model bench about 9.5 minutes a corner, most of it in
the bit trials, and the eight keep every group to a quarter LSB.

| Corner | One hold MIM, 8 conversions | 1,025 hold units, 8 conversions | 1,025 hold units, 12 conversions | 1,024 hold units, 8 conversions (CI run) |
|---|---|---|---|---|
| tt_27C_1v80 | -2.81 LSB, gain 1.000107 | -0.62 LSB, gain 1.0004 | -0.37 LSB, gain 1.000061 | -0.15 LSB, gain 0.999926, residual 0.44 LSB |
| ss_0C_1v62  | -2.96 LSB, gain 0.999718 | +0.04 LSB, gain 0.99972 | +0.03 LSB, gain 0.999657 | +0.23 LSB, gain 0.999437, residual 0.32 LSB |
| ff_70C_1v98 | -1.65 LSB, gain 0.999619 | -0.81 LSB, gain 1.0001 | -0.75 LSB, gain 1.000001 | -0.91 LSB, gain 1.000190, residual 0.44 LSB |

### 2.4 Unit current and IBIAS

The unit current is 100.99 nA at tt_27C_1v80, 100.56 nA at ss_0C_1v62 and
101.38 nA at ff_70C_1v98 (CI run, dac bench and array bench, extracted
array). Every bench feeds IBIAS with 1 uA and 100 MOhm across the source,
whose current adds +1.12 %, +0.91 % and +1.34 % at the three corners (IBIAS
sits at 0.676 V, 0.708 V and 0.638 V). The unit current follows IBIAS one
for one, so the rest of the circuit puts it within -0.35 % to +0.04 % of
100 nA.

The 10 kOhm reading at tt_27C_1v80 is +0.71 % (code 264). The pin sits at
258.519 mV when SAMPLE falls, 0.98 % above 10 kOhm x 25.6 uA, and that is
the current's error, of which the bench's 100 MOhm across IBIAS gives
+1.12 %. 258.519 mV is 264.72 LSB, and the code lies 0.72 LSB below it, the
SAR's truncation with the ADC offset of -0.15 LSB that the model bench fits
at the same corner. So the reading is +0.98 % of current less 0.27 % of
quantization. The pin voltage is read from
the CI run's channel record with fuksa.adc.sampled_inputs, and the IBIAS
shares come from operating points of the dac deck run outside CI with
`signoff sim signoff/fuksa.toml dac --corner NAME`.

### 2.5 Logic bench

The logic bench compares every output of fuksa_ctrl with a reference
sequence after every clock edge, through 12951 conversions in the CI
run, and its cases change the address, range_in, settle and force_range in
each phase of a conversion, scan 24 pins at mixed resistances, refuse every
unused address, and read another pin, REFRES and a refused START after an
over-range reading. Slips were applied to copies of the RTL outside CI
(`python3 -m fuksa.logic` on each copy). The first table gives the failed
checks that the earlier bench, which compared outputs at chosen edges, and
the bench of that time counted, before the address was added. Three of
them are kept in tests/cases/slips/, and tests/test_rtl.py requires the
bench to fail on each.

| Slip | Earlier bench | Present bench |
|---|---|---|
| Groups switched on again during the trials | 0 | 10648 |
| selref follows its pin through the conversion | 0 | 41 |
| One more warm-up cycle before the first LATCH | 0 | 10648 |
| Bits cleared while tracking | 0 | 10648 |
| Forced range taken from range_in at START only | 0 | 39 |
| selref cleared at release | 0 | 68 |
| START taken in the last trial | 0 | run fails (two conversions for one START) |
| Enables follow the range output | 5109 | 4798 |
| LATCH in the first half of the cycle | 45912 | 20586 |
| PREEN off one cycle early | 21063 | 10643 |
| range output changes before DONE | 908 | 1881 |
| SAMPLE falls one cycle late | 10531 | 10648 |
| Settling time taken from the live settle input | 453 | 1800 |
| TRACK falls with SAMPLE | 31598 | 10647 |
| Last trial skipped | 5696 | 9228 |
| Step limit 960 | 315 | 319 |
| over raised above 1020 only | 880 | 1758 |
| range_in above 8 not clamped | 28 | 42 |
| Reset keeps the range | 59 | 117 |
| Hold band from 449 | 45 | 44 |
| Settling floor of 8 cycles | 5131 | 6053 |
| START through one flop | 10531 | 10648 |

The bench catches all 22. The selref-cleared slip leaves the reference
sequence but would not corrupt a conversion, because TRACK is already low.
Those counts come from the bench of that time (10642 conversions).

The address and the range of each pin brought the slips below, applied to
copies of the RTL outside CI in the same way and counted on the bench with
the address cases (12942 conversions, commit 8fac7fd, before the recovery
cases of section 5 were added). The first four are kept in
tests/cases/slips/ and tests/test_rtl.py requires the bench to fail on each.

| Slip | Failed checks |
|---|---|
| Groups switched on again during the trials | 12998 |
| selref and pin follow the live address through the conversion | 98 |
| One more warm-up cycle before the first LATCH | 12998 |
| Pin ranges not cleared by reset | run fails (12220 unknown bits) |
| Range stored to the live address, not the converted pin | 51 |
| REFRES read on its stored range, not on range_in | 99 |
| address_error not cleared by a valid START | 85 |
| Tap addresses 32 to 49 accepted | 135 |
| One range for all pins | 5776 |
| REFRES selects pin 0 | 72 |
| A refused START converts | run fails |
| Next range taken from the last pin converted | run fails |
| REFRES stores its result in the pin ranges | 0, missed |

The bench misses the last slip, which drops the REFRES exclusion from the
store of the next range: REFRES holds pin 31, outside the 24 stored
ranges, so the write lands nowhere and no output changes. It stays listed
as a miss.

### 2.6 Corner crossings and mismatch

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, outside CI, on the extracted array, with
`make crossings` (configuration corners/crossings.toml, which adds the three
corners below to signoff/fuksa.toml) on commit 6d8e5c3. No block stopped
working and no row was missed, so no crossing is kept as a row. The
comparator ran without mismatch.

| Crossing | DAC ratio error | Unit current | Leakage | Comparator hysteresis | Decision |
|---|---|---|---|---|---|
| ss, 0 C, 1.62 V, low R and C   | 0.00041 % | 100.54 nA | 0.00042 nA | 0.040 mV | 0.73 ns |
| ff, 70 C, 1.62 V, low R and C  | 0.0064 %  | 100.79 nA | 0.0065 nA  | 0.040 mV | 0.43 ns |
| ff, 70 C, 1.98 V, high R and C | 0.0053 %  | 101.37 nA | 0.0054 nA  | 0.040 mV | 0.29 ns |

Mismatch at the slow and fast corners, where CI runs only typical, was run
outside CI on the same commit with `make mismatch` (dac bench with 10
samples and comparator bench with 30 samples at each corner), on the
extracted array.

| Corner | DAC ratio error, worst of 10 | Unit current, 10 samples | Comparator offset sigma, 30 samples |
|---|---|---|---|
| ss_0C_1v62  | 0.96 % | 95.5 nA to 103.3 nA | 1.26 mV |
| ff_70C_1v98 | 0.86 % | 96.8 nA to 103.9 nA | 1.30 mV |

The comparator's hysteresis over those samples is 0.04 mV to 0.14 mV, below
the bench's resolution of 0.2 mV per LATCH cycle, and it decides in 0.69 ns
to 0.91 ns at ss_0C_1v62. The comparator's input noise, estimated by the
model bench from a .noise run of the preamps (ngspice has no periodic noise
analysis), is 68.4 uV to 105.3 uV rms over the corners of the CI run,
against the 150 uV target.

## 3. Blocks

The table lists each block and the file that holds it. Cells are xschem
schematics, netlisted by `make netlists` with the kit's xschemrc, and upper
levels are hand-written SPICE.

| Block | File | Contents |
|---|---|---|
| fuksa_dac_cell | xschem/fuksa_dac_cell.sch | M1 as two pfet_01v8 of 1.25 um x 20 um in series, lvt cascodes M2S, M2R and M3 |
| fuksa_dac_array | circuits/fuksa_dac_array.spice, layout/fuksa_dac_array.tcl | 256 cells in groups of 1, 1, 2, 4, ..., 128, each its own instance (schematic generated by tools/gen_dac.py), drawn in Magic with a ring of dummy cells |
| fuksa_dac_group_drive | circuits/fuksa_dac_group_drive.spice | Decode and line switches of one group, which put exactly one of GS, GR and GD at VB |
| fuksa_dac_drive | circuits/fuksa_dac_drive.spice | The shared select inverter and nine group drives |
| fuksa_bias | circuits/fuksa_bias.spice | Cascoded NMOS mirror of IBIAS, replica of ten cells setting VC, cascode gate VB from four 2 uA legs (21.6 pF), VCM and the preamp tail bias VNB |
| fuksa_sense_switch | xschem/fuksa_sense_switch.sch | Transmission gate of lvt devices |
| fuksa_mux | circuits/fuksa_mux.spice | A PMOS force switch from the force bus (OUTS) to each of SENSOR0 to SENSOR23, a sense switch from each pin and from REFRES to ADCIN, and the decode of PIN, SELREF and TRACK |
| fuksa_cdac | circuits/fuksa_cdac.spice | 1,024 cap_mim_m3_1 units of 1 um x 1 um (1,023 binary units and the terminating one) with TOP on their top plates, a bottom-plate switch for each bit, the top-plate switch, and a reference-side hold of 1,024 of the same units behind the same switch (generated by tools/gen_cdac.py, which repeats fuksa_cdac_switch) |
| fuksa_cdac_switch | circuits/fuksa_cdac_switch.spice | Bottom-plate switch of one bit: the track switch to ADCIN, the lvt PMOS to VREF and the NMOS to VSS with their decode |
| fuksa_preamp | xschem/fuksa_preamp.sch | res_high_po-loaded lvt NMOS pair with a gated tail |
| fuksa_latch | xschem/fuksa_latch.sch | StrongARM latch with a set-reset output latch |
| fuksa_comparator | circuits/fuksa_comparator.spice | Two preamps and the latch |
| fuksa_analog | circuits/fuksa_analog.spice | Analog top with a kit buffer on every control input and on COMP |
| fuksa_ctrl | rtl/fuksa_ctrl.sv | Sequencer, SAR register and memoryless range control |
| fuksa_ctrl (ngspice) | circuits/fuksa_ctrl.spice, rtl/fuksa_ctrl_cosim.sv | The logic in d_cosim behind one input and one output vector, with its 1 MHz clock inside the model and a breakpoint ahead of every output change |
| Channel model | fuksa/model.py, levels.py, adc.py, calibration.py, channel.py, settling.py, spice.py, benches/model_*.sp | The channel model with pin settling and the host calibration, built at each corner from block runs (bench `model`) |
| Logic benches | fuksa/logic.py, reset.py, flow.py, tests/rtl/, flow/ | Self-checking Icarus testbench against the reference sequence and range rule, the reset test, and the stock OpenROAD flow on sky130hd (benches `logic`, `reset`, `flow`) |

## 4. Layout

The array is drawn by layout/fuksa_dac_array.tcl from the kit's Magic device
generators (`make layout` writes build/layout/fuksa_dac_array.gds). It holds
18 x 18 cells of 7.2 um x 24.0 um, the 16 x 16 core with a ring of dummy
cells whose gate, source and drain are tied to VDD, in 71,035 um^2. Every
cell faces the same way, with the 20 um M1 channels running up the cell.

![DAC array layout](doc/fuksa_dac_array.png)

The picture is made by tools/plot_layout.py (`make layout-png`). The table
gives the rows of the core from the top.

| Rows | Groups |
|---|---|
| 1, 3, 5, 7, 10, 12, 14, 16 | 8 |
| 2, 6, 11, 15 | 7 |
| 4, 13 | 6 |
| 8, 9 | 5, 4, 3, 2, 1 and 0, with groups 0 and 1 diagonal neighbours at the centre |

The centroid of every group of two or more cells lies at the centre of the
array. Each row carries the metal3 GS, GR and GD lines of the groups in it
only, three lines in most rows and fifteen in the two centre rows, and the
lines meet metal2 spines beside the array. VDD, VC, OUTS, OUTR and VSS run as
metal2 buses in every column to straps above and below the array. VC runs
between two VDD strips, metal1 VDD plates cover the M1 gates, and the output
buses sit over VDD local interconnect, so a step of the sensor voltage puts
almost no charge on VC. The substrate ring is VSS, and every cell has two
well taps.

## 5. Logic ports

The logic has the ports below. All levels are 0 V and VDD.

| Port | Direction | Function |
|---|---|---|
| clk | in | 1 MHz conversion clock |
| rst_n | in | Asynchronous reset, active low |
| start | in | A rising edge starts one conversion and is ignored while one runs |
| address[5:0] | in | Input to read: 0 to 23 the sensor pins, 63 REFRES |
| force_range, range_in[3:0] | in | Hold a sensor pin's range at range_in (a value above 8 is taken as 8) |
| settle[1:0] | in | Settling time multiplier of 1, 2, 4 or 8 |
| comp | in | Comparator decision |
| en[8:0], selref, pin[4:0], track, sample, bits[9:0], preen, latch | out | Analog controls |
| code[9:0], range[3:0], over, done | out | Result, valid while done is high |
| address_error | out | Raised by a START on any other address, cleared by the next START that converts |

A conversion settles for max(16, 2^(9-k)) cycles times the multiplier with
TRACK and SAMPLE high, and for at least 128 cycles times the multiplier
when the conversion before it read over range (section 2.2). SAMPLE falls first, TRACK one cycle later, and the ten
trials follow with LATCH high in the second half of each cycle. The preamps
are powered from SAMPLE falling to the end of the last trial. The address and
settle are taken when a conversion starts, so a change while one runs takes
effect at the next. force_range and range_in choose the conversion's range
at the start and are read again when it ends, where they set the pin's
stored range, so a change of either during a conversion already sets that
pin's next range.

The address selects the input through selref and pin, which are set when a
conversion starts and held until the next one. Sensor pin p gives selref 0
and pin p, and REFRES gives selref 1 and pin 31. A START on any other
address (32 to 49 included, until the on-chip reference taps are built)
starts nothing, raises address_error and leaves the last result in place.

The logic keeps one range for each sensor pin, and reset sets all 24 to
range 0. A conversion of pin s starts on s's range, and its result sets
only s's next range, so a scan returns to each pin on its own range. REFRES
is always read on range_in, and its result changes no pin's range. The
cosim wrapper bridges out only the analog controls and DONE, so the
benches read the range from the count of EN lines high while TRACK is high
and the code from the trial bits while DONE is high.

The next range follows from the code c and the range k of the present
conversion alone, as the table gives, and is clamped to 0 to 8. A forced
range takes range_in instead, and over is raised for every code of 1020 or
more.

| Code c | Next range |
|---|---|
| 1020 to 1023 (over range) | 0 |
| 1001 to 1019 | k - 1 |
| 450 to 1000 | k (hold) |
| 0 to 449 | k + j, for the largest j of at least 1 with (c + 16) x 2^j <= 940 |

A step up therefore lands at or below code 1000 for a steady resistance, even
with a 3 sigma comparator offset and two levels 3 % off in opposite
directions, so an over-range code means that the input has changed and the
channel restarts at range 0. Because the rule keeps no history, a change of
resistance settles within five conversions from wherever the pin stands. tests/test_ranging.py checks this over 400 resistances, every
start range, five level patterns and three offsets, and the Icarus testbench
in tests/test_rtl.py runs every code on every range through the logic against
the same reference.

## 6. Running

The project needs these tools on PATH: `signoff` (the sign-off command, a
required tool of this project), ngspice 45 with the Icarus shim, Icarus
Verilog (iverilog and vvp), Yosys with read_slang, OpenROAD and OpenSTA
(openroad, sta), xschem, Magic, Netgen and KLayout, with the sky130A PDK
under $PDK_ROOT and OpenROAD-flow-scripts under $FLOW_HOME. Both variables
must be set, and .ci/run checks every tool and both folders before it
starts. Only a last line of `SIGNOFF PASS` from `signoff run` is a
sign-off. `SIGNOFF OPEN` means that every failing item stands in
signoff/pending.

Set up (netlists, kit cells, the array layout, the logic image and the Python
packages) and run the main bench, the whole channel at typical:

```
make all && signoff sim signoff/fuksa.toml channel --corner tt_27C_1v80
```

Run the tests, which are the pytest suite (on one core, beside the signoff
runs, its log printed when it ends) and `signoff run` on every
configuration in signoff/:

```
make test-ci
```

`.ci/run` installs what the tests need, builds everything from source, runs
`make test-ci` and prints signoff/pending. The table lists the other make
targets, which CI does not run.

| Target | Runs |
|---|---|
| `make convergence` | the eight channel readings of CI with CI's settings and with reltol=1e-4 and half the step cap, and fails on a code that moves (section 6.2) |
| `make crossings` | dac, leakage and comparator benches at the three corner crossings of corners/crossings.toml |
| `make mismatch` | dac bench with 10 samples and comparator bench with 30 samples at ss_0C_1v62 and ff_70C_1v98 |
| `make layout-png` | the picture of the array, with $PYTHON_EXE (a Python with the klayout module) |
| `make plots` | the datasheet's plots from a run folder (PLOT_RUNS, by default build/signoff/fuksa), named in each PNG's description by PLOT_NAME, after installing matplotlib from requirements-plots.txt |

### 6.1 Simulation time

The CI run is commit 49eab27 on a fresh clone under a folder with capitals
(/work/Clean-CI-Eight), with an empty HOME, alone on an 8-core machine. The
same commit was run again on a fresh clone restricted to two cores. Commit
e74efdc, whose circuits, benches and product code are those of 49eab27 and
whose pytest suite differs in one test, was run on 8, 6 and 2 cores before
it. Each of these five runs ended in SIGNOFF PASS on both configurations
with the same figures (values.csv of both configurations compared); the
later run of b6d11b2 is described below the table. The times come from
`/usr/bin/time -v` around `.ci/run`; CPU time is user plus system time.

| Commit | Cores | Command | Wall time | CPU time | pytest | Limit |
|---|---|---|---|---|---|---|
| 49eab27 (the CI run) | 8, alone on the machine | `bash .ci/run` | 17.3 min | 95.0 min | 1.1 min | 30 min wall; 120 CPU min as the aim |
| 49eab27 | 2, alone on the machine | `taskset -c 0,1 bash .ci/run` | 56.3 min | 111.2 min | 2.0 min | 100 min wall |
| e74efdc | 8, alone on the machine | `bash .ci/run` | 22.7 min | 123.0 min | 9.0 min | |
| e74efdc | 2, beside other runs | `taskset -c 0,1 bash .ci/run` | 67.3 min | 133.6 min | 16.1 min | |
| e74efdc | 6, beside other runs | `taskset -c 2-7 bash .ci/run` | 30.3 min | 147.8 min | 10.1 min | |
| b6d11b2 | 8, alone on the machine, on a slower day | `bash .ci/run` | 39.1 min | 205.0 min | 2.8 min | |

The e74efdc runs on 2 and 6 cores ran at the same time on disjoint cores,
and for the rest of the 2-core run the other six cores ran the convergence
runs of section 6.2 and a model run outside CI, so both were taken on a
loaded machine. The pytest suite runs on one core beside the signoff runs
(the pytest column); in e74efdc one test, which recomputed a case's
settling windows for each of its 9,216 conversions, took 6.6 of its
minutes. The same benches ran 20 % to 30 % faster in the CI run than in the
8-core run of e74efdc, which shared the machine with nothing either. Commit
b6d11b2 changes documents only; its clean-clone run on 8 cores ended in
SIGNOFF PASS on both configurations with the CI run's values of
read_error, power, calibrated_error, model_agreement, switch_settling,
mux_bus_voltage and input_load (the rows compared), but every bench, the
logic and flow benches included, took about twice its time in the CI run,
and the logic bench run alone (`signoff sim signoff/fuksa.toml logic`)
took 0.58 min that day against 0.3 min in the CI run. So a run's time on
this machine varies by up to a factor of two from day to day. Twice the
2-core wall time above is 112 minutes, an estimate only: no 2-core run was
made on that day.

The table gives each bench's share of the CI run, from
`python3 tools/run_times.py build/signoff/fuksa` and
`python3 tools/run_times.py build/signoff/dac_array` in its clone. Each
tool run takes one thread, so its span approximates its CPU time; a bench's
runs count its ngspice or command runs and their post steps, two for each
simulated case. The plan's targets are 50 CPU minutes for the channel's
eight runs, 6 minutes for each corner of the model bench, 1 minute for each
dac run and 15 s for each comparator sample.

| Bench | Tool runs | Minutes | Longest run | Target |
|---|---|---|---|---|
| channel (8 cases) | 16 | 34.3 | 5.9 min | 50 min, met |
| model (3 corners) | 3 | 23.4 | 8.3 min | 6 min a corner, missed (7.8 min a corner) |
| dac (13 cases) | 26 | 6.0 | 0.5 min | 1 min a run, met |
| array (dac_array) | 6 | 5.6 | 2.3 min | |
| mux | 6 | 4.8 | 2.1 min | |
| flow | 1 | 3.5 | 3.5 min | |
| comparator (30 samples) | 60 | 3.4 | 0.2 min | 15 s a sample, met (6.8 s) |
| fault short_cascode_resistor | 10 | 2.9 | 1.4 min | |
| power | 2 | 2.8 | 2.8 min | |
| switching | 6 | 2.4 | 0.8 min | |
| fault reference_switch_decode (input bench) | 5 | 2.2 | 0.7 min | |
| input | 3 | 1.4 | 0.7 min | |
| pins | 6 | 0.7 | 0.3 min | |
| leakage | 6 | 0.7 | 0.2 min | |
| fault step_limit_960 | 3 | 0.5 | 0.3 min | |
| drc (dac_array) | 2 | 0.4 | 0.2 min | |
| fault array_cell_on_wrong_group (dac_array) | 4 | 0.4 | 0.2 min | |
| cells/fuksa_dac_array, both configurations | 4 | 0.4 | 0.2 min | |
| logic | 1 | 0.3 | 0.3 min | |
| reset | 1 | 0.0 | 0.0 min | |
| lines (dac_array) | 3 | 0.0 | 0.0 min | |
| all signoff runs | 174 | 96.0 | | |

The spans add to a little more than the measured CPU time, because nine
threads (eight runs and pytest) sometimes share the eight cores. The 10 kOhm
channel runs are the longest (5,750 to 5,896 accepted steps, section 2.1),
most of them in the bit trials, where each clock edge and each LATCH rise
costs about 60 steps. The model bench spends 175 s to 198 s a corner on the
ADC transient of eight conversions (model_adc.sp), again in the bit trials,
211 s to 231 s on its two channel conversions (model_channel.sp) and under
a minute on its other decks, as its log in the CI run prints; the rest is
the model's own search.

### 6.2 Convergence

`make convergence` reruns the eight channel readings of CI (10 kOhm,
100 kOhm, 1 MOhm and 9 MOhm at tt_27C_1v80, 10 kOhm and 9 MOhm at the slow
and fast corners) with CI's settings and again with reltol=1e-4 and the
step cap halved to 0.5 us (corners/convergence.toml), and fails on a code
that moves. Its tightened half, `signoff sim corners/convergence.toml
channel`, was run outside CI on commit e74efdc, whose circuits, benches and
logic are those of the CI run, and `python3 -m fuksa.convergence` compared
it with the channel runs of e74efdc's 6-core CI run (section 6.1), which
are the target's first half and whose codes, errors and step counts are
those of the CI run. The table gives that record.

| Case | CI settings | Error | Steps | Tightened | Error | Steps |
|---|---|---|---|---|---|---|
| ff_70C_1v98_rsensor_10000.0 | 0:0, 5:32, 8:265 | 1.0895 % | 5845 | 0:0, 5:32, 8:265 | 1.0895 % | 11628 |
| ff_70C_1v98_rsensor_9000000.0 | 8:1023, 0:931 | 1.0200 % | 4094 | 8:1023, 0:931 | 1.0200 % | 7887 |
| ss_0C_1v62_rsensor_10000.0 | 0:0, 5:32, 8:263 | 0.3265 % | 5750 | 0:0, 5:32, 8:263 | 0.3265 % | 11592 |
| ss_0C_1v62_rsensor_9000000.0 | 8:1023, 0:927 | 0.5859 % | 3972 | 8:1023, 0:927 | 0.5859 % | 7980 |
| tt_27C_1v80_rsensor_10000.0 | 0:0, 5:32, 8:264 | 0.7080 % | 5896 | 0:0, 5:32, 8:264 | 0.7080 % | 11719 |
| tt_27C_1v80_rsensor_100000.0 | 6:661 | 0.8606 % | 1969 | 6:661 | 0.8606 % | 3868 |
| tt_27C_1v80_rsensor_1000000.0 | 3:826 | 0.8301 % | 1981 | 3:826 | 0.8301 % | 3871 |
| tt_27C_1v80_rsensor_9000000.0 | 8:1023, 0:930 | 0.9115 % | 4136 | 8:1023, 0:930 | 0.9115 % | 7987 |

An earlier trial with `.options xtrtol=7` moved the 10 kOhm reading at
ff_70C_1v98 from code 263 to 256 (0.33 % to 2.34 %, doc/failures.rst). Two
copies of the channel deck that signoff wrote, with range 8 forced and
`option xtrtol=7` in one of them, were run outside CI on the circuit of
commit c0a0c9c at ff_70C_1v98 and read 265 and 272. The sensor, ADCIN, TOP
and REFSIDE agreed to about 0.1 mV in both through the fourth trial. With
xtrtol=7 the latch took a 108 ps step across its regeneration (6 ps to 10 ps
with CI's settings) and resolved bit 4 against a -476 mV preamp output. The
code moved through the integration of the StrongARM's decision, not through
charge lost from TOP or a bench source, and the benches keep the truncation
tolerance that ngspice sets when XSPICE devices are present.

## 7. Open items

signoff/pending holds one row: the on-chip reference resistors, which the
specification asks for later, are not built yet. Every row of the
specification and of the project is met in the CI run, and the 24-pin mux
with its address and a range for each pin is built. doc/datasheet.rst is the
datasheet, with its plots in doc/. doc/design_review.rst keeps the design
review findings and the run or test that covers each, and doc/failures.rst
the design failures met.

CI is within its budget: 17.3 minutes of wall time and 95.0 CPU minutes on
8 cores, and 56.3 minutes on 2 (section 6.1). One target of the plan is missed
after the attempts recorded here: the model bench takes 7.8 minutes a
corner against 6. Three attempts cut it from about 13 minutes: the DAC
sweep of model_dac.sp starts each point from the last through an
event-driven probe and needs no gmin stepping; the mux fault reruns only
the input bench, so the model bench runs once a corner; and the ADC fit
takes eight conversions in place of twelve (section 2.3). What is left is
the bit trials of the ADC transient and of the two channel conversions,
which model_agreement and model_pin_agreement need at every corner.

What was not run: the noise of the clocked ADC is an estimate from .noise
runs, because ngspice has no periodic noise analysis; the model bench, the
channel, the mux and the switching bench run without transistor mismatch,
which the dac and comparator benches carry; the leakage rows run without
mismatch; the comparison of the sensor current at SAMPLE with its DC value
is not run; and the logic's power is OpenSTA's estimate at its default
switching activity. The channel bench reads pin 5 with the other 23 pins
on 100 kOhm sensors; no channel run scans several pins, which the logic
bench (every output at every clock edge through 24-pin scans) and the
model's scan check cover. The model's calibrated error starts every pin at
0 V, the farther start for every reading that holds its range (section 5.2
of the datasheet), while the channel's pin, read again and again, starts
where ADCIN and the cdac's bottom plates leave the previous conversion's
charge.
