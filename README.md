# FUKSA resistive-sensor readout channel

FUKSA reads one chemiresistor between 10 kOhm and 9 MOhm on SKY130 and
returns a range and a 10-bit code. A logarithmic current-steering DAC of 256
leakage-blocking unit cells forces one of nine binary currents,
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
              |                        ^ EN[8:0], SELREF                  | OUTS      | OUTR
              +--VCM, VNB              |                               SENSOR      REFRES
                                       |                                  |           |
                                       |                              [fuksa_mux: sense switches]
                                       |                                  | ADCIN
START --> [fuksa_ctrl, d_cosim] --BIT[9:0], TRACK, SAMPLE--> [fuksa_cdac, 1024 MIM units]
              ^                        |  PREEN, LATCH                    | TOP, REFSIDE
              +-------- COMP ----------+----------------> [fuksa_comparator: preamp, preamp, StrongARM]
```

## 2. Results

The table gives each row of the specification and of the project with its
limit and its worst figure. The figures come from one CI run on a clean
clone of commit 885e1c5 on 2026-12-23 (`.ci/run`, which runs `signoff run` on
signoff/fuksa.toml and signoff/dac_array.toml), called the CI run below. In
the source column, "extracted array" means that the DAC array is simulated
from its Magic extraction (capacitance only) while the bias, drive, mux,
cdac, comparator and kit buffers are schematics. "Model" means the Python
channel model, built at each corner from block simulations of that corner.
Every row is met, and signoff/pending is empty.

| Row | Limit | Figure | Worst corner | Source | Run |
|---|---|---|---|---|---|
| dac_ratio, level ratio error before calibration | 3 % max | 0.0064 % | ff_70C_1v98 | extracted array | CI run, dac bench |
| dac_ratio_mismatch, the same under mismatch | 3 % max | 1.16 % | tt_27C_1v80, worst of 10 samples | extracted array | CI run, dac bench |
| array_ratio, the drawn array alone | 3 % max | 0.0068 % | ff_70C_1v98 | extracted array | CI run, array bench of dac_array |
| dac_leakage, all cells off | 2 nA max | 0.0065 nA | ff_70C_1v98 | extracted array | CI run, leakage bench |
| comparator_offset, one sigma | 4 mV max | 1.28 mV | tt_27C_1v80, 30 samples | schematic | CI run, comparator bench |
| read_error_typical, 10 k, 100 k, 1 M and 9 MOhm | 5 % max | 0.69 % (at 9 MOhm) | tt_27C_1v80 | extracted array | CI run, channel bench |
| read_error, 10 k and 9 MOhm | 5 % max | 1.13 % (at 9 MOhm) | ff_70C_1v98 | extracted array | CI run, channel bench |
| range_settling, from the opposite-end range | 3 max | 3 conversions (at 10 kOhm) | every corner | extracted array | CI run, channel bench |
| power, 1 kS/s with 10 kOhm | 120 uW max | 66.9 uW | tt_27C_1v80 | extracted array | CI run, power bench |
| sensor_drift (project), 4 us before SAMPLE | 0.05 % max | 0.0093 % (at 10 kOhm) | ss_0C_1v62 | extracted array | CI run, channel bench |
| array_gs_lines (project), GS line set | 1.5 pF max | 0.784 pF | any | extracted array | CI run, lines bench of dac_array |
| array_gr_lines (project), GR line set | 1.5 pF max | 0.977 pF | any | extracted array | CI run, lines bench of dac_array |
| array_gd_lines (project), GD line set | 1.5 pF max | 0.990 pF | any | extracted array | CI run, lines bench of dac_array |
| array_vc_outputs (project), VC to OUTS and OUTR | 10 fF max | 3.33 fF | any | extracted array | CI run, lines bench of dac_array |
| DRC and LVS of the array | 0 errors, match | 0 errors, 1280 devices and 32 ports match | | layout | CI run, dac_array |
| calibrated_error, 10 kOhm to 9 MOhm, comparator offset at plus and minus 12 mV | 2 % max | 0.309 % (at 10.95 kOhm, range 8) | ss_0C_1v62 | model | CI run, model bench |
| calibrated_error_stretch (stretch) | 1 % max | 0.309 % | ss_0C_1v62 | model | CI run, model bench |
| adc_enob (stretch) | 9.3 bit min | 9.84 bit | ff_70C_1v98 | model | CI run, model bench |
| model_agreement, uncalibrated 10 kOhm and 9 MOhm | 0.5 % max | 0.38 % (one code at 10 kOhm) | tt_27C_1v80 | model against the channel on the extracted array | CI run, model bench |
| model_settling (project), every resistance, start, level pattern, offset and change | 5 max | 5 conversions | every corner | model | CI run, model bench |
| model_range_revisits (project) | 0 max | 0 | every corner | model | CI run, model bench |
| logic_bench, failed checks | 0 max | 0 | no analog corner | RTL in Icarus | CI run, logic bench |
| logic_bench_size, conversions compared | 200 min | 10531 | no analog corner | RTL in Icarus | CI run, logic bench |
| logic_reset, outputs unknown after reset | 0 max | 0 (18393 checks, 18 resets) | no analog corner | RTL in Icarus | CI run, reset bench |
| flow_routing, routing violations | 0 max | 0 | | routed logic | CI run, flow bench |
| flow_setup_slack, 5 % derate | 0 ns min | 296.79 ns | ss_n40C_1v60 library | routed logic | CI run, flow bench |
| flow_hold_slack, 5 % derate | 0 ns min | 0.1427 ns | ff_n40C_1v95 library | routed logic | CI run, flow bench |

All four planted faults are caught in the CI run. A cascode-bias resistor
entered at a tenth of its length (tests/cases/faults/short_cascode_resistor.patch)
raises the leakage to 28 nA at ff_70C_1v98 and fails dac_leakage. One cell of
a group 8 row drawn on the group 7 lines
(tests/cases/faults/array_cell_on_wrong_group.patch) fails LVS. The PMOS
gate of the reference sense switch decoded from the inverted select, as the
sensor switch's is (tests/cases/faults/reference_switch_decode.patch), loads
the sensor pin with the 35 kOhm reference while the sensor is read and fails
calibrated_error, and
a step limit of 960 in place of 940 in the range rule
(tests/cases/faults/step_limit_960.patch) fails logic_bench.

In the CI run the mux fault gives a calibrated error of 36.9 % to 93.2 %
(worst at ff_70C_1v98) and the step limit fault 315 failed checks in the logic
bench.

### 2.1 Channel readings

The channel bench starts each resistance at the range farther from its own
and runs until a conversion reads a code that holds its range, at most six
conversions. The table gives the conversions of the CI run as range:code, the
uncalibrated reading error of the last one, the rise of the cascode gate bias
VB after TRACK rises (VB kick) and the drift of the sensor voltage over the
4 us before SAMPLE falls, all on the extracted array.

| Corner | Sensor | Conversions | Error | VB kick | Drift |
|---|---|---|---|---|---|
| tt_27C_1v80 | 10 kOhm  | 0:0, 5:30, 8:262        | 0.055 % | 53.3 mV | 0.0056 % |
| tt_27C_1v80 | 100 kOhm | 0:7, 5:328, 6:659       | 0.56 %  | 19.4 mV | 0.0060 % |
| tt_27C_1v80 | 1 MOhm   | 8:1023, 0:100, 3:824    | 0.59 %  | 4.9 mV  | 0.015 %  |
| tt_27C_1v80 | 9 MOhm   | 8:1023, 0:928           | 0.69 %  | 0.9 mV  | 0.0019 % |
| ss_0C_1v62  | 10 kOhm  | 0:0, 5:29, 8:260        | 0.82 %  | 56.5 mV | 0.0093 % |
| ss_0C_1v62  | 9 MOhm   | 8:1023, 0:923           | 0.15 %  | 1.0 mV  | 0.0028 % |
| ff_70C_1v98 | 10 kOhm  | 0:0, 5:31, 8:263        | 0.33 %  | 47.1 mV | 0.0030 % |
| ff_70C_1v98 | 9 MOhm   | 8:1023, 0:932           | 1.13 %  | 0.8 mV  | 0.0010 % |

A resistance near a band edge can need four conversions from range 8 (range
8, 0 and two steps up). Runs outside CI on the schematic array
(`signoff sim signoff/fuksa.toml channel --corner tt_27C_1v80 --at rsensor=R`)
took four at 1.07 MOhm (8:1023, 0:107, 2:436, 3:875) and at 68.6 kOhm
(0:4, 5:222, 6:447, 7:898). The VB kick at range 8 stays below the 0.06 V at
which M1 would leave saturation, with the least margin at ss_0C_1v62.

### 2.2 Corner crossings and mismatch

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, outside CI, on the extracted array, with
`make crossings` (configuration corners/crossings.toml, which adds the three
corners below to signoff/fuksa.toml). No block stopped working and no row was
missed, so no crossing is kept as a row. The comparator ran without mismatch.

| Crossing | DAC ratio error | Unit current | Leakage | Comparator hysteresis | Decision |
|---|---|---|---|---|---|
| ss, 0 C, 1.62 V, low R and C   | 0.00041 % | 100.5 nA | 0.00042 nA | 0.040 mV | 0.73 ns |
| ff, 70 C, 1.62 V, low R and C  | 0.0064 %  | 100.8 nA | 0.0065 nA  | 0.040 mV | 0.43 ns |
| ff, 70 C, 1.98 V, high R and C | 0.0053 %  | 101.4 nA | 0.0054 nA  | 0.040 mV | 0.29 ns |

Mismatch at the slow and fast corners, where CI runs only typical, was run
with `make mismatch` (dac bench with 10 samples and comparator bench with
30 samples at each corner), on the extracted array.

| Corner | DAC ratio error, worst of 10 | Unit current, 10 samples | Comparator offset sigma, 30 samples |
|---|---|---|---|
| ss_0C_1v62  | 1.21 % | 94.7 nA to 103.4 nA | 1.26 mV |
| ff_70C_1v98 | 1.10 % | 96.1 nA to 103.9 nA | 1.30 mV |

The comparator's hysteresis over those samples is 0.04 mV to 0.14 mV, below
the bench's resolution of 0.2 mV per LATCH cycle, and it decides in 0.69 ns
to 0.91 ns at ss_0C_1v62. The comparator's input noise, estimated by the model bench from
a .noise run of the preamps (ngspice has no periodic noise analysis), is
68.7 uV to 105.3 uV rms over the corners of the CI run, against the 150 uV
target.

### 2.3 Unit current

The unit current is 100.99 nA at tt_27C_1v80, 100.56 nA at ss_0C_1v62 and
101.38 nA at ff_70C_1v98 (CI run, dac bench, extracted array). About 1 % of
it is the bench's 100 MOhm across the 1 uA IBIAS source. The first landing
gave 96.65 nA at ss_0C_1v62, which put the 10 kOhm reading 3.11 % off. An
operating point of the dac bench at range 0 split that shortfall as follows
(a run outside CI on the earlier bias generator).

| Source | Share at ss_0C_1v62 |
|---|---|
| Copy of IBIAS into VC, drain at VC (0.287 V) against 0.703 V on the diode | -2.66 % |
| The dac bench's 100 MOhm from IBIAS to ground | -0.70 % |
| Replica against an array cell | +0.001 % |
| Cascode output resistance, output 0 V to 1.0 V | -0.025 % |
| Leakage | 0.000 % |

Every copy of IBIAS now sits under an lvt cascode with its gate at IBIAS, so
each mirror device holds the diode's own drain voltage, and every bench puts
its 100 MOhm across the current source. The 10 kOhm reading at ss_0C_1v62 is
0.82 % in the CI run.

## 3. Blocks

The table lists each block and the file that holds it. Cells are xschem
schematics, netlisted by `make netlists` with the kit's xschemrc, and upper
levels are hand-written SPICE.

| Block | File | Contents |
|---|---|---|
| fuksa_dac_cell | xschem/fuksa_dac_cell.sch | M1 as two pfet_01v8 of 1.25 um x 20 um in series, lvt cascodes M2S, M2R and M3 |
| fuksa_dac_array | circuits/fuksa_dac_array.spice, layout/fuksa_dac_array.tcl | 256 cells in groups of 1, 1, 2, 4, ..., 128, each its own instance (schematic generated by tools/gen_dac.py), drawn in Magic with a ring of dummy cells |
| fuksa_dac_drive | circuits/fuksa_dac_drive.spice | Gate drivers that put exactly one of GS, GR and GD of a group at VB (generated by tools/gen_dac.py) |
| fuksa_bias | circuits/fuksa_bias.spice | Cascoded NMOS mirror of IBIAS, replica of ten cells setting VC, cascode gate VB (21.6 pF, 2 uA), VCM and the preamp tail bias VNB |
| fuksa_sense_switch | xschem/fuksa_sense_switch.sch | Transmission gate of lvt devices |
| fuksa_mux | circuits/fuksa_mux.spice | Sense switches from SENSOR and REFRES to ADCIN with their decode |
| fuksa_cdac | circuits/fuksa_cdac.spice | 1024 + 1 cap_mim_m3_1 units of 1 um x 1 um, bottom-plate switches, top-plate switch and the matched reference-side hold (generated by tools/gen_cdac.py) |
| fuksa_preamp | xschem/fuksa_preamp.sch | res_high_po-loaded lvt NMOS pair with a gated tail |
| fuksa_latch | xschem/fuksa_latch.sch | StrongARM latch with a set-reset output latch |
| fuksa_comparator | circuits/fuksa_comparator.spice | Two preamps and the latch |
| fuksa_analog | circuits/fuksa_analog.spice | Analog top with a kit buffer on every control input and on COMP |
| fuksa_ctrl | rtl/fuksa_ctrl.sv | Sequencer, SAR register and memoryless range control |
| fuksa_ctrl (ngspice) | circuits/fuksa_ctrl.spice, rtl/fuksa_ctrl_cosim.sv | The logic in d_cosim behind one input and one output vector, with its 1 MHz clock inside the model |
| Channel model | fuksa/model.py, levels.py, adc.py, calibration.py, channel.py, settling.py, spice.py, benches/model_*.sp | The channel model with the host calibration, built at each corner from block runs (bench `model`) |
| Logic benches | fuksa/logic.py, reset.py, flow.py, tests/rtl/, flow/ | Self-checking Icarus testbench against the reference rule, the reset test, and the stock OpenROAD flow on sky130hd (benches `logic`, `reset`, `flow`) |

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
| sel_ref | in | 1 reads the reference input |
| force_range, range_in[3:0] | in | Hold the range at range_in (a value above 8 is taken as 8) |
| settle[1:0] | in | Settling time multiplier of 1, 2, 4 or 8 |
| comp | in | Comparator decision |
| en[8:0], selref, track, sample, bits[9:0], preen, latch | out | Analog controls |
| code[9:0], range[3:0], over, done | out | Result, valid while done is high |

A conversion settles for max(16, 2^(9-k)) cycles times the multiplier with
TRACK and SAMPLE high. SAMPLE falls first, TRACK one cycle later, and the ten
trials follow with LATCH high in the second half of each cycle. The preamps
are powered from SAMPLE falling to the end of the last trial.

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
resistance or of sel_ref settles within five conversions from wherever the
channel stands. tests/test_ranging.py checks this over 400 resistances, every
start range, five level patterns and three offsets, and the Icarus testbench
in tests/test_rtl.py runs every code on every range through the logic against
the same reference.

## 6. Running

The project needs these tools on PATH: `signoff` (the sign-off command, a
required tool of this project), ngspice 45 with the Icarus shim, Icarus
Verilog, Yosys with read_slang, xschem, Magic, Netgen, KLayout and the
sky130A PDK under $PDK_ROOT. Only a last line of `SIGNOFF PASS` from
`signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item
stands in signoff/pending.

Set up (netlists, kit cells, the array layout, the logic image and the Python
packages) and run the main bench, the whole channel at typical:

```
make all && signoff sim signoff/fuksa.toml channel --corner tt_27C_1v80
```

Run the tests, which are the pytest suite followed by `signoff run` on every
configuration in signoff/:

```
make test-ci
```

`.ci/run` installs what the tests need, builds everything from source, runs
`make test-ci` and prints signoff/pending. The table lists the other make
targets, which CI does not run.

| Target | Runs |
|---|---|
| `make crossings` | dac, leakage and comparator benches at the three corner crossings of corners/crossings.toml |
| `make mismatch` | dac bench with 10 samples and comparator bench with 30 samples at ss_0C_1v62 and ff_70C_1v98 |
| `make layout-png` | the picture of the array, with $PYTHON_EXE (a Python with the klayout module) |
| `make plots` | the datasheet's plots from a run folder (PLOT_RUNS, by default build/signoff/fuksa), after installing matplotlib from requirements-plots.txt |

### 6.1 Simulation time

The CI run took 45 min 9 s of wall time on 8 cores, with 192.3 CPU minutes
of user time and 1.2 of system time. It misses the 30 minute aim and the
budget of about 150 CPU minutes, and on two cores it would take at least the
CPU time halved, about 96 minutes, close to the 120 minute limit of a run.
Two earlier CI runs gave the same figures: on commit 9e26874 in 48 min 34 s
with 200.3 CPU minutes, and on commit f9936df in 53 min 15 s with 217.5. The
commits between them move shared helpers of the benches and change the
documents. The table gives the time of each bench in the CI run, summed over
its runs from the times of each run's own files. Eight runs share the
machine, so a run's time includes some waiting and the sum is a little above
the CPU time.

| Bench | Runs | Run minutes | Longest run |
|---|---|---|---|
| channel | 8 | 83 | 11.5 min |
| dac (3 corners and 10 samples) | 13 | 43 | 4.6 min |
| model | 3 | 24 | 8.2 min |
| model under the mux fault | 3 | 23 | 7.7 min |
| array (signoff/dac_array.toml) | 3 | 8.8 | 3.6 min |
| comparator (30 samples) | 30 | 6.8 | 0.3 min |
| power | 1 | 5.9 | 5.9 min |
| flow | 1 | 2.8 | 2.8 min |
| leakage, and leakage under the cascode fault | 6 | 2.5 | 1.3 min |

Three things cost the time. Every whole-channel run simulates a conversion
on range 0, whose 512 us of settling the 1 MHz clock of the logic cuts into
steps of under 0.1 us, at about 40 ms a step with the extracted array. Every
OUTR point of the dac bench from range 2 needs dynamic gmin stepping with KLU
on the extracted array. The model bench spends 318 s to 332 s of its 8 minutes
on its two whole-channel conversions, 78 s to 103 s on the level sweeps,
56 s to 69 s on the ADC transient and 4 s to 14 s on the load and noise
runs, and signoff reruns it at every corner under the mux fault after the
rows are done, which makes most of the 16 minutes of the fault stage.
Two trials to shorten the channel runs failed (doc/failures.rst).

The 1 MHz clock runs inside the d_cosim model. A copy of the 9 MOhm run at
ss_0C_1v62 with the clock as an analog pulse through a bridge, run outside CI
on the first transistor chain with the trapezoidal method, gave the same
conversions in 986 s against 617 s with the clock inside the model, so the
clock stays inside the model. Gear integration and KLU, which the channel and
power benches use, take each channel run to 7 to 11.5 minutes on the
extracted array.

## 7. Open items

signoff/pending is empty: every row of the specification is met and every
part of it is built. doc/datasheet.rst is the datasheet, with its plots in
doc/. doc/design_review.rst keeps the design review findings and the run or
test that covers each, and doc/failures.rst the design failures met.

What was not run: the noise of the clocked ADC is an estimate from .noise
runs, because ngspice has no periodic noise analysis; the model bench and the
channel run without transistor mismatch, which the dac and comparator benches
carry; the leakage rows run without mismatch; and the logic's power is
OpenSTA's estimate at its default switching activity.
