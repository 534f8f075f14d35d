=============================
FUKSA Design Review Findings
=============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it
(R1 to R10), and read again after the first transistor chain converted and
after its range rule and layout section were rewritten (R11 to R16). A third
reading of the landed channel, with its benches run outside CI, gave R17 to
R25, and R26 to R29 on the planned mux, references and fault flags. A fourth
reading, with a clean-clone CI under a folder with capitals and another
restricted to two cores, gave R30 to R40. R26 and R27 belong to the
on-chip references, which are not built yet and stand in signoff/pending,
and R29 to the sensor fault flags of the planned standby and sensor-fault
work, which the specification does not ask for and which are not built. The table below lists each finding with its failing case, its severity,
the fix that the design carries and the run or test that covers it. A run
named as a bench is a row of ``signoff run signoff/fuksa.toml`` unless the
table says that it was run outside CI, with its command.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Range 8 with 35 kOhm at ss_0C_1v62 puts 0.9 V to 1.0 V on the pin, and
       a force transmission gate in the DAC current path leaves M2 out of
       saturation.
     - serious
     - Each cell steers its current through its own leakage-blocked cascodes
       M2S and M2R, so no switch carries the DAC current. The mux holds only
       sense switches of lvt devices.
     - dac bench at ss_0C_1v62, each output swept to 1.0 V on every range
       (row dac_ratio). A 35 kOhm channel run at ss_0C_1v62, run outside CI
       with ``signoff sim signoff/fuksa.toml channel --corner ss_0C_1v62
       --at rsensor=35e3``, settled at range 8 with code 898
       (0.88 V on the pin) and read within 2.13 %.
   * - R2
     - Code 262 at range 8 selected range 9, code 0 at range 0 jumped by 9,
       and code 1003 at range 0 stepped to range 15.
     - serious
     - The next range is clamped to 0 to 8 and range_in above 8 is taken as 8.
     - The reference rules in tests/test_ranging.py (every code edge from 0
       to 1023 on ranges 0, 4 and 8) and the logic bench (rows logic_bench
       and logic_bench_size), whose Icarus testbench compares every
       conversion of the logic with the reference, among them code 262 on
       range 8, codes 0 and 1003 on range 0 and range_in 9 to 15.
   * - R3
     - Levels 4 and 5 at -3% and +3% made 300 kOhm alternate between ranges
       with the hold band of 480 to 1000.
     - serious
     - Hold band of 450 to 1000. The rule was later made memoryless (R11),
       and a step up now keeps (c + 16) x 2^j <= 940.
     - tests/test_ranging.py sweeps 400 resistances from every start range
       with level errors of plus and minus 3% in opposite directions, and
       fails on a range visited twice. The model bench runs the same sweep
       on its own levels and on four patterns of plus and minus 3%, with the
       offset at plus and minus 12 mV and a resistance that changes between
       conversions, at every corner (rows model_settling and
       model_range_revisits).
   * - R4
     - An over-range code after a step restarted at range 0 and took five
       conversions at 100 kOhm.
     - moderate
     - First fixed with a mask of over-range ranges, which R11 showed could
       lock the range. The memoryless rule keeps a step up below code 1000
       for a steady resistance, so every over-range code restarts at range 0.
     - tests/test_ranging.py sweeps 400 resistances from every start range
       with level errors of 0 and plus and minus 3% and offsets of plus and
       minus 12.3 codes, and fails on more than five conversions or a range
       visited twice. The logic bench holds the logic to the same rule, and
       the model bench prints the worst count at every corner (row
       model_settling, at most five).
   * - R5
     - Calibration references at the window ends clipped the ADC with a level
       3% high and 14 mV of offset.
     - serious
     - References at 0.50 V and 0.90 V of ideal sensor voltage, and readings
       over range or above 1000 are rejected.
     - The model bench calibrates every range from reference readings taken
       with the comparator offset at plus and minus 12 mV and refuses any
       reference reading over range or above 1000, so a reference that clips
       stops the run (row calibrated_error at every corner). The refusal is
       held by tests/test_calibration.py.
   * - R6
     - The 3% ratio budget did not close at 3 sigma with 25 um^2 of M1, and
       the default gmin added 0.46 nA across 256 drains.
     - serious
     - About 50 um^2 of M1 gate as two devices in series, and gmin=1e-15 in
       every bench.
     - dac bench with 10 mismatch samples (row dac_ratio_mismatch) and the
       leakage bench at ff_70C_1v98 (row dac_leakage).
   * - R7
     - All nine GS lines falling at range 8 kick VB by 0.12 V.
     - moderate
     - 20 pF or more on VB, a VB branch of 2 uA, and a settling floor of 16
       cycles.
     - The 10 kOhm channel run at every corner reads within its row, and the
       channel bench prints the VB kick and holds the drift of the sensor
       voltage before SAMPLE (row sensor_drift, R13). A separate comparison
       of the sensor current at SAMPLE with its DC value is not run.
   * - R8
     - CI time did not close against 30 minutes with an analog 1 MHz clock.
     - serious
     - The clock runs inside the d_cosim model, so no analog node sees its
       edges. R19 later showed that the clock had cost nothing in the first
       place, and that the bench's START pulse train took the steps.
     - The timed CI run in the README. A copy of the 9 MOhm channel deck with
       the clock as an analog pulse through a bridge, run outside CI with
       ``signoff sim signoff/fuksa.toml channel --corner ss_0C_1v62 --at
       rsensor=9e6`` on the first transistor chain, gave the same conversions
       in 986 s against 617 s with the clock inside the model.
   * - R9
     - With the 2x multiplier a range 0 conversion outlasts a 1 kHz START.
     - moderate
     - START is ignored while a conversion runs.
     - The logic bench pulses START at 1 kHz through conversions on ranges
       0 to 2 at the 2x, 4x and 8x multipliers and checks that every DONE
       arrives (rows logic_bench and logic_bench_size).
   * - R10
     - A static trip point misses the dynamic offset of the SAR loop, and one
       code at 10 kOhm is 0.38% of the 0.5% agreement row.
     - moderate
     - The model takes its ADC offset and gain from a transient run.
     - The model bench fits the ADC's gain and offset to a transient run of
       the mux, cdac and comparator under the logic at its own corner, and
       prints the model's and the transistors' codes at 10 kOhm and 9 MOhm
       at every corner (row model_agreement).
   * - R11
     - 10 kOhm held on range 8 and one reading of a 9 MOhm reference through
       sel_ref. The bar on over-range ranges sent range 0 to range 7, code
       131 there could not step to the barred range 8, and no hold ever
       lifted the bar, so the channel stayed on range 7.
     - serious
     - The range rule has no memory. The next range follows from the code
       and the range alone.
     - tests/test_ranging.py runs this case and the earlier lock (forced
       range 7 over range, then 10 kOhm) by name, and a change of resistance
       or of the selected input between any two conversions settles within
       five. The Icarus testbench in tests/test_rtl.py runs every code on
       every range through the logic and the named sequences against the
       reference.
   * - R12
     - 10 kOhm on range 0 stepped to range 8, and a 9 MOhm reference selected
       before that conversion walked down one range at a time, nine
       conversions in all.
     - serious
     - A step up keeps (c + 16) x 2^j <= 940, so a steady resistance never
       lands over range, and every over-range code restarts at range 0.
     - tests/test_ranging.py sweeps 400 resistances from every start range
       with five level patterns and offsets of plus and minus 12.3 codes
       (at most five conversions, no range visited twice) and runs this
       case by name, as does the Icarus testbench.
   * - R13
     - Drawn gate lines along every row would put 6 pC to 9 pC on VB at
       range 8 and push every M1 into triode, which no DC bench can see.
     - serious
     - The large groups take whole rows, so most rows carry three lines,
       and each of the GS, GR and GD line sets is held to 1.5 pF in the
       extraction. The channel bench prints the VB kick and the drift of
       the sensor voltage over the 4 us before SAMPLE.
     - Rows array_gs_lines, array_gr_lines and array_gd_lines of
       ``signoff run signoff/dac_array.toml``, and row sensor_drift (0.05 %
       at most) of the channel bench on the extracted array at every corner.
   * - R14
     - Leakage through the off sense switch of the unselected input vanishes
       when a bench leaves that pin open.
     - moderate
     - Benches and the model load the unselected pin with a resistor to
       ground.
     - The channel bench has loaded REFRES with 35 kOhm since the first
       landing. The model bench measures the current that the off sense
       switch of the unselected input takes from each pin, with that pin
       loaded, and subtracts it in the reference readings and the sensor
       readings alike (rows calibrated_error and model_agreement).
   * - R15
     - 1 MOhm from range 8 needs four conversions, and any resistance that
       needs range 0 and two more outlasts a channel bench of fixed length.
     - moderate
     - The channel bench runs each resistance until a conversion reads a code
       that holds its range, at most six conversions, and fails otherwise.
     - The channel bench at its named resistances. Runs outside CI with
       ``signoff sim signoff/fuksa.toml channel --corner tt_27C_1v80 --at
       rsensor=R`` at tt_27C_1v80 on the schematic took four
       conversions at 1.07 MOhm (ranges 8, 0, 2, 3) and at 68.6 kOhm
       (ranges 0, 5, 6, 7), and three at 1 MOhm, where range 0 read 99.
   * - R16
     - The plan's M1 of two 0.85 um x 20 um devices gave 34 um^2 and a cell
       sigma of 0.69 %.
     - moderate
     - The cell uses two devices of 1.25 um x 20 um (50 um^2).
     - Row dac_ratio_mismatch, dac bench with 10 samples.

   * - R17
     - Copies of the RTL with the groups switched on again during the
       trials, with SELREF following its pin through the conversion, or with
       one more warm-up cycle before the first LATCH each passed the logic
       bench, which compared outputs only at chosen edges.
     - serious
     - The bench compares every output with a reference sequence after
       every clock edge, and its cases change sel_ref, range_in, settle and
       force_range in each phase of a conversion. The RTL needed no change.
     - Row logic_bench. The three slips are kept as patches in
       tests/cases/slips/, and tests/test_rtl.py applies each to a copy and
       requires the bench to fail. Nineteen more slips, tried on copies
       outside CI, are listed in the README with what the bench counts.
   * - R18
     - ``xtrtol=7`` moved the 10 kOhm reading at ff_70C_1v98 by six codes,
       so the codes might depend on the solver.
     - serious
     - The channel benches keep the tolerance that ngspice sets with XSPICE
       devices present. With ``xtrtol=7`` a 108 ps step across the StrongARM's
       regeneration resolved bit 4 against a -476 mV preamp output, an
       integration error and not a loss of charge.
     - ``make convergence``, run outside CI: the 10 kOhm and 9 MOhm runs at
       every corner with reltol=1e-4 and half the step cap give the codes of
       CI's settings (README, section 6.2).
   * - R19
     - The CI run took 192 CPU minutes, most of it in steps that the bench's
       8 us START train and the 0.1 us step cap forced on the channel runs.
     - serious
     - START comes once per conversion from DONE through an RC and two kit
       gates. Breakpoints ahead of every logic output change let the step
       cap rise to 0.3 us without a time reversal, and each channel run
       prints its step count. The dac bench's gmin stepping is traced to KLU
       with the extracted GR-to-M1 capacitance and is not removed, and the
       agreement conversions stay in the model bench, whose figures the
       locked rows name.
     - The timed CI run (README, section 6.1) and ``make convergence``.
   * - R20
     - The reference-side hold of the cdac was one large MIM, 10 % to 34 %
       smaller than the top plate, and TOP sat on the bottom plates.
     - serious
     - REFSIDE is 1,025 of TOP's units behind the same switch, and both read
       nodes are on the units' top plates. The model's ADC transient offset
       fell from -2.81, -2.96 and -1.65 LSB to -0.62, +0.04 and -0.81 LSB.
     - The channel and model benches at every corner. The offsets before and
       after come from the model bench with the same fit (README, section 2.3).
   * - R21
     - A SELREF change on range 8 lifts VB about 64 mV, and no bench judged
       the current after it. The README's saturation argument was wrong.
     - moderate
     - A switching bench of bias, drive and extracted array. It found the
       current 0.064 % to 0.083 % off at 16 us, and the VB generator now has
       four legs.
     - Row switch_settling (0.05 % at most, the project's own) at every
       corner.
   * - R22
     - model_agreement compares codes and cannot resolve below one code, and
       the ADC fit's inputs rose with the code.
     - moderate
     - The pin voltages are judged as well, and the ADC transient takes
       eight conversions in three groups a quarter LSB apart (twelve at
       first, cut to eight for the model bench's cost). The model
       samples the pin at the end of its settling window.
     - Rows model_agreement and model_pin_agreement (0.1 % at most, the
       project's own) at every corner.
   * - R23
     - 300 resistances 2.3 % apart missed the worst calibrated error, and
       both offset signs shared one generator.
     - moderate
     - Both sides of every code edge of every range, one generator for each
       sign, and the noiseless worst printed beside it.
     - Row calibrated_error, and the tests of tests/test_model.py with known
       answers.
   * - R24
     - The calibration took its references as exact and accepted a
       reference reading 20 % off.
     - moderate
     - The model draws the references within a 0.1 % class and prints the
       largest class that meets 2 % and 1 %. The host refuses a reading more
       than 10 % and 16 codes from its expected code.
     - Model bench figures reference_tolerance_pct and
       reference_tolerance_stretch_pct, and tests/test_calibration.py.
   * - R25
     - The flow bench counted neither antenna violations nor the max slew,
       capacitance and fanout violators.
     - moderate
     - The flow bench reads the antenna report and the three OpenSTA counts
       at both corners, and fails on a missing or unparsed report.
     - Rows flow_antenna, flow_max_slew, flow_max_capacitance and
       flow_max_fanout (0 at most, the project's own).
   * - R28
     - NMOS halves of unselected force switches leak into the force bus.
     - moderate
     - The force switches are PMOS only, source on the bus and gate at VDD
       when off.
     - Row mux_leakage (1 nA at most, the project's own) at every corner.
   * - R30
     - The model bench could not run from a checkout path with capitals,
       because ngspice lowercased the logic image's path.
     - serious
     - Every project-run deck gets the logic image as a copy in its run
       folder under a lowercase relative name, and a log that reports an
       input file it could not open or mismatched d_cosim port counts fails
       the run.
     - tests/test_spice.py runs a d_cosim deck from a folder with capitals
       (tests/cases/cosim/), and the clean-clone CI of the README runs under
       such a folder.
   * - R31
     - CI cost 2.4 times its budget.
     - serious
     - The dac and model DAC sweeps start each point from the last through an
       event-driven probe, the channel's step may reach 1 us while a range
       settles, 100 kOhm and 1 MOhm start at their own range, the comparator
       ramps fast outside 4 mV of its trip point, the mux fault reruns only
       the short input bench, and the switching bench loads ADCIN with the
       cdac's capacitance.
     - The README's run-time table from the CI run, each bench's CPU minutes.
   * - R32
     - A bench of its own for the agreement conversions would cost more.
     - moderate
     - Withdrawn; the model bench's parts are made cheaper instead.
     - The README's run-time table.
   * - R33
     - REFSIDE held 1,025 units against TOP's 1,024.
     - minor
     - 1,024 units on each side.
     - circuits/fuksa_cdac.spice (generated), the model bench's ADC fit at
       every corner.
   * - R34
     - tools/gen_cdac.py sized the bottom-plate switches.
     - moderate
     - circuits/fuksa_cdac_switch.spice holds the switch with the reason for
       each size, and the generator repeats it. The first hand-written switch
       named a node gnd, which ngspice ties to ground (doc/failures.rst).
     - tests/test_netlist_names.py, and the channel and model benches at
       every corner.
   * - R35
     - The datasheet promised 3 pF of sensor capacitance on the pin and
       allowed 1.4 pF in its settle table.
     - moderate
     - The model prints the worst settling error of a reading that holds its
       range, for each settle multiplier, with the 3 pF, the wire and the
       pin's own capacitance, from either end of a new pin's start, and the
       datasheet states it.
     - Model bench figures settle_error_x1_lsb to settle_error_x8_lsb at
       every corner, and tests/test_model.py with known answers.
   * - R36
     - The sense switches count against the 1 nA leakage budget.
     - moderate
     - The sense switch stays the drawn lvt transmission gate; the mux bench
       counts every off device on the bus and ADCIN.
     - Row mux_leakage at every corner.
   * - R37
     - An over-range on one pin spoiled the next pin's range-8 reading: the
       force bus rose, M1 left saturation and pulled VC.
     - serious
     - Three bus clamps gated from the existing biases failed a mux row or
       the current at 16 us, and the first clamp, kept at first, drew
       4.4 nA from a 1.0 V pin at ss_0C_1v62 and was removed
       (doc/failures.rst). The logic settles the
       conversion after an over-range reading for at least 128 cycles, which
       the review's estimate of about 100 us for 0.05 % asks, and the
       switching bench reads the current 128 us after an open pin.
     - Row switch_settling at every corner; the logic bench's recovery cases
       and tests/test_rtl.py.
   * - R38
     - The per-bench cost targets added up to more than the budget.
     - serious
     - The budget is the two wall times with 120 CPU minutes as the aim; the
       README gives each bench's cost in the CI run and says where it is
       over.
     - The README's run-time table.
   * - R39
     - The force-switch rule judged the drop, not the bus voltage.
     - moderate
     - PMOS-only force switches of 10 um x 0.35 um, judged by the bus
       voltage at 25.6 uA with the pin swept to 1.0 V and by the delivered
       current.
     - Rows mux_bus_voltage (1.05 V at most) and mux_delivered_current
       (0.1 % at most), the project's own, at every corner.
   * - R40
     - Two rules for a tap's range under force_range.
     - moderate
     - The taps are refused like every unused address until the on-chip
       references are built; REFRES is read on range_in.
     - The logic bench's refusal cases at every unused address.
