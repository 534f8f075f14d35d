==============================================
FUKSA Resistive-Sensor Readout Channel
==============================================

1. Description
==============

FUKSA reads one chemiresistor between 10 kOhm and 9 MOhm on SKY130 and
returns a range and a 10-bit code. A logarithmic current-steering DAC of 256
leakage-blocking unit cells forces one of nine binary currents,
I(k) = 100 nA x 2^k for range k = 0 to 8, into the sensor. A 10-bit SAR ADC
with a 1.0 V full scale from the reference input VREF reads the sensor
voltage, and the logic picks the next range from the present code. The
uncalibrated reading is

    R = code x VREF / 1024 / I(k)

and the host corrects it with a gain and an offset for each range, measured
on two reference resistors (section 6). Analog and logic run from one 1.8 V
supply (1.62 V to 1.98 V) over 0 C to 70 C.

Each unit cell steers its current through one of three cascodes to the
sensor pin, the reference pin or ground, and no switch carries the DAC
current. A cascode that is off has its gate at VDD, about 0.4 V above its
source, so off cells do not leak in proportion to the sensor voltage. The DAC array is
drawn in Magic as a common-centroid array with a ring of dummy cells. The
other analog blocks are schematics, and the logic is SystemVerilog.

1.1 Block diagram
-----------------

Every control line from the logic enters the analog part through a kit
buffer (sky130_fd_sc_hd__buf_2), and so does COMP on its way back.

::

    IBIAS --> [fuksa_bias] --VC,VB--> [fuksa_dac_drive] --GS,GR,GD[8:0]--> [fuksa_dac_array]
                  |                        ^ EN[8:0], SELREF                  | OUTS      | OUTR
                  +--VCM, VNB              |                               SENSOR      REFRES
                                           |                                  |           |
                                           |                              [fuksa_mux: sense switches]
                                           |                                  | ADCIN
    START --> [fuksa_ctrl] --BIT[9:0], TRACK, SAMPLE-----------------> [fuksa_cdac, 1024 MIM units]
                  ^                        |  PREEN, LATCH                    | TOP, REFSIDE
                  +-------- COMP ----------+----------------> [fuksa_comparator: preamp, preamp, StrongARM]

The blocks are listed below.

==================  ============================================================
Block               Contents
==================  ============================================================
fuksa_dac_cell      M1 as two pfet_01v8 of 1.25 um x 20 um in series, lvt
                    cascodes M2S, M2R and M3 to OUTS, OUTR and VSS
fuksa_dac_array     256 cells in groups of 1, 1, 2, 4, 8, 16, 32, 64 and 128
fuksa_dac_drive     Puts one of GS, GR and GD of each group at VB and the
                    other two at VDD
fuksa_bias          Cascoded NMOS mirror of IBIAS, a replica of ten cells that
                    sets VC, the cascode gate VB, VCM and the preamp bias VNB
fuksa_mux           lvt transmission gates from SENSOR and REFRES to ADCIN
fuksa_cdac          1024 + 1 cap_mim_m3_1 units of 1 um x 1 um with bottom-plate
                    switches, a top-plate switch and a matched reference-side
                    hold
fuksa_comparator    Two res_high_po-loaded preamps, a StrongARM latch and a
                    set-reset output latch
fuksa_ctrl          Sequencer, SAR register and memoryless range control
==================  ============================================================

2. Pins
=======

2.1 Analog top
--------------

The analog top fuksa_analog has the pins below. Logic levels are 0 V and
VDD.

=============  =========  =====================================================
Pin            Direction  Function
=============  =========  =====================================================
SENSOR         analog     Sensor pin (sensor to VSS), DAC output OUTS and
                          sense input
REFRES         analog     Reference pin (reference resistor to VSS), DAC
                          output OUTR and sense input
VREF           analog in  ADC full scale, 1.0 V
IBIAS          analog in  Bias current, 1 uA sourced into the pin
EN0 to EN8     in         Group enables. Range k asserts EN0 to ENk
SELREF         in         1 steers the DAC to REFRES and senses REFRES
TRACK          in         Closes the selected sense switch and puts the cdac
                          bottom plates on ADCIN
SAMPLE         in         Holds the cdac top plate at VCM
BIT0 to BIT9   in         cdac bottom plates, 1 at VREF and 0 at VSS
PREEN          in         Powers the preamps
LATCH          in         StrongARM clock, a decision on each rising edge
COMP           out        Comparator decision
VDD, VSS       supply     1.8 V supply and ground
=============  =========  =====================================================

2.2 Logic
---------

The logic fuksa_ctrl has the ports below. Its outputs EN, SELREF, TRACK,
SAMPLE, BIT, PREEN and LATCH drive the analog pins of the same names, and
COMP drives comp.

============================  =========  ==========================================
Port                          Direction  Function
============================  =========  ==========================================
clk                           in         1 MHz conversion clock
rst_n                         in         Asynchronous reset, active low
start                         in         A rising edge starts one conversion. It
                                         is ignored while a conversion runs
sel_ref                       in         1 reads the reference input
force_range, range_in[3:0]    in         Hold the range at range_in (a value
                                         above 8 is taken as 8)
settle[1:0]                   in         Settling multiplier of 1, 2, 4 or 8
comp                          in         Comparator decision
en[8:0], selref, track,       out        Analog controls
sample, bits[9:0], preen,
latch
code[9:0], range[3:0],        out        Result, valid while done is high
over, done
============================  =========  ==========================================

3. Operating conditions
=======================

Every figure in section 4 was taken under the conditions below. The benches
feed each pin through the source impedance given here.

=======================  ==================================================
Parameter                Condition
=======================  ==================================================
Supply VDD               1.62 V to 1.98 V, 1.80 V typical
Temperature              0 C to 70 C
Corners                  tt_27C_1v80, ss_0C_1v62 (high R and C),
                         ff_70C_1v98 (low R and C)
VREF                     1.0 V through 20 Ohm
IBIAS                    1 uA within 1 %, from a current source with
                         100 MOhm in parallel
Sensor                   10 kOhm to 9 MOhm with 3 pF on the pin
Reference pin            35 kOhm with 3 pF while the sensor is read
Clock                    1 MHz
START                    One pulse per conversion, given by the host after
                         DONE rises, 1 kHz in the power bench
=======================  ==================================================

Every DAC level is a copy of IBIAS, so the unit current follows IBIAS one
for one, and an IBIAS error of 1 % adds 1 % to every reading before
calibration. The host calibration removes it with the level errors, as long
as IBIAS holds its value between the calibration and the reading. The
benches' 100 MOhm across the 1 uA source raises the current that reaches
the pin by about 1 %, which is part of every figure of section 4.

4. Characteristics
==================

4.1 Runs
--------

Each figure below names the run that made it. Every figure of this section comes from the run listed here.

.. list-table::
   :header-rows: 1
   :widths: 15 50 35

   * - Run
     - Command
     - Contents
   * - CI run
     - ``.ci/run`` on a clean clone of commit 885e1c5 (2026-12-23), which
       runs ``signoff run``
       on signoff/fuksa.toml and signoff/dac_array.toml
     - Every transistor row, the model bench at each corner, the logic
       testbench, the Icarus reset test and the stock OpenROAD flow, the drawn
       array's DRC, LVS and extraction, and the four planted faults

The source column says what was simulated. "Extracted array" means that the
DAC array is simulated from its Magic extraction (capacitance only) while the
bias, drive, mux, cdac, comparator and kit buffers are schematics.
"Schematic" means that no drawn block is in the run. "Model" means the
Python channel model, whose parameters come from block simulations at the
same corner.

4.2 Specification
-----------------

The table gives each row of the specification and of the project with its
limit and its worst figure over the corners. Rows marked stretch are printed
and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 28 10 14 17 14 17

   * - Row
     - Limit
     - Figure
     - Worst corner
     - Source
     - Run
   * - dac_ratio, level ratio error before calibration, output 0 to 1.0 V
     - 3 % max
     - 0.0064 %
     - ff_70C_1v98
     - extracted array
     - CI run, dac bench
   * - dac_ratio_mismatch, the same with transistor mismatch
     - 3 % max
     - 1.16 %
     - tt_27C_1v80, worst of 10 samples
     - extracted array
     - CI run, dac bench
   * - array_ratio, the drawn array alone
     - 3 % max
     - 0.0068 %
     - ff_70C_1v98
     - extracted array
     - CI run, array bench
   * - dac_leakage, every cell off, output 0 to 1.0 V
     - 2 nA max
     - 0.0065 nA
     - ff_70C_1v98
     - extracted array
     - CI run, leakage bench
   * - comparator_offset, one sigma, untrimmed
     - 4 mV max
     - 1.28 mV
     - tt_27C_1v80, 30 samples
     - schematic
     - CI run, comparator bench
   * - read_error_typical, 10 k, 100 k, 1 M and 9 MOhm before calibration
     - 5 % max
     - 0.69 % at 9 MOhm
     - tt_27C_1v80
     - extracted array
     - CI run, channel bench
   * - read_error, 10 k and 9 MOhm before calibration
     - 5 % max
     - 1.13 % at 9 MOhm
     - ff_70C_1v98
     - extracted array
     - CI run, channel bench
   * - range_settling, conversions from the opposite-end range
     - 3 max
     - 3 at 10 kOhm
     - every corner
     - extracted array
     - CI run, channel bench
   * - power, 1 kS/s with 10 kOhm
     - 120 uW max
     - 66.9 uW
     - tt_27C_1v80
     - extracted array
     - CI run, power bench
   * - calibrated_error, 10 kOhm to 9 MOhm, comparator offset at 3 sigma
     - 2 % max
     - 0.309 % at 10.95 kOhm
     - ss_0C_1v62
     - model
     - CI run, model bench
   * - calibrated_error_stretch (stretch)
     - 1 % max
     - 0.309 %
     - ss_0C_1v62
     - model
     - CI run, model bench
   * - adc_enob (stretch)
     - 9.3 bit min
     - 9.84 bit
     - ff_70C_1v98
     - model
     - CI run, model bench
   * - model_agreement, uncalibrated 10 kOhm and 9 MOhm
     - 0.5 % max
     - 0.38 % at 10 kOhm (one code)
     - tt_27C_1v80
     - model against the channel on the extracted array
     - CI run, model bench
   * - model_settling (project), conversions until the range holds, every
       resistance, start range, level pattern and offset, and after a change
     - 5 max
     - 5
     - every corner
     - model
     - CI run, model bench
   * - model_range_revisits (project), cases that enter a range twice
     - 0 max
     - 0
     - every corner
     - model
     - CI run, model bench
   * - logic_bench, failed checks
     - 0 max
     - 0
     - no analog corner
     - RTL in Icarus
     - CI run, logic bench
   * - logic_bench_size, conversions compared
     - 200 min
     - 10531
     - no analog corner
     - RTL in Icarus
     - CI run, logic bench
   * - logic_reset, outputs unknown after reset
     - 0 max
     - 0
     - no analog corner
     - RTL in Icarus
     - CI run, reset bench
   * - flow_routing, routing violations
     - 0 max
     - 0
     -
     - routed logic
     - CI run, flow bench
   * - flow_setup_slack, 5 % derate
     - 0 ns min
     - 296.79 ns
     - ss_n40C_1v60 library
     - routed logic
     - CI run, flow bench
   * - flow_hold_slack, 5 % derate
     - 0 ns min
     - 0.1427 ns
     - ff_n40C_1v95 library
     - routed logic
     - CI run, flow bench
   * - sensor_drift (project), sensor voltage over the 4 us before SAMPLE
     - 0.05 % max
     - 0.0093 % at 10 kOhm
     - ss_0C_1v62
     - extracted array
     - CI run, channel bench
   * - array_gs_lines (project), GS line set
     - 1.5 pF max
     - 0.784 pF
     - any
     - extracted array
     - CI run, lines bench
   * - array_gr_lines (project), GR line set
     - 1.5 pF max
     - 0.977 pF
     - any
     - extracted array
     - CI run, lines bench
   * - array_gd_lines (project), GD line set
     - 1.5 pF max
     - 0.990 pF
     - any
     - extracted array
     - CI run, lines bench
   * - array_vc_outputs (project), VC to OUTS and OUTR
     - 10 fF max
     - 3.33 fF
     - any
     - extracted array
     - CI run, lines bench
   * - DRC and LVS of the array
     - 0 errors, match
     - 0 errors, 1280 devices and 32 ports match
     -
     - layout
     - CI run

The channel bench prints one conversion a line until the range holds. The
table gives the conversions of the CI run as range:code and the
uncalibrated error of the last one, on the extracted array.

===========  ========  =====================  =======
Corner       Sensor    Conversions            Error
===========  ========  =====================  =======
tt_27C_1v80  10 kOhm   0:0, 5:30, 8:262       0.055 %
tt_27C_1v80  100 kOhm  0:7, 5:328, 6:659      0.56 %
tt_27C_1v80  1 MOhm    8:1023, 0:100, 3:824   0.59 %
tt_27C_1v80  9 MOhm    8:1023, 0:928          0.69 %
ss_0C_1v62   10 kOhm   0:0, 5:29, 8:260       0.82 %
ss_0C_1v62   9 MOhm    8:1023, 0:923          0.15 %
ff_70C_1v98  10 kOhm   0:0, 5:31, 8:263       0.33 %
ff_70C_1v98  9 MOhm    8:1023, 0:932          1.13 %
===========  ========  =====================  =======

The unit current of range 0 is 100.99 nA at tt_27C_1v80, 100.56 nA at
ss_0C_1v62 and 101.38 nA at ff_70C_1v98 (CI run, dac bench, extracted
array). About 1 % of it is the bench's 100 MOhm across the IBIAS source.

4.3 Level ratio error
---------------------

The plot gives the ratio error of each level, I(k) / (2^k x I(0)) - 1, against
the output voltage at the three corners, from the dac bench's records of the
CI run (extracted array). Every ratio is slightly low, because range 0
carries the leakage of its 255 off cells. At ff_70C_1v98 that leakage is
0.0065 nA (leakage bench) against a unit current of 101.38 nA, which is the
0.0064 % of the worst ratio.

.. image:: fuksa_dac_ratio.png
   :width: 800px

The plot is made by ``make plots`` (tools/plot_datasheet.py).

4.4 Channel model
-----------------

The model bench simulates the blocks at its corner and builds the channel
model from those runs: the level currents and the leakage against the pin
voltage on the extracted array, the tracking load and the off-switch
leakage of the unselected pin loaded as in use, the ADC's gain and offset
from a transient of eight conversions of the cdac and comparator, the MIM
mismatch of the kit for the ADC's nonlinearity, and the noise estimates of
section 7. It checks the model against two conversions of the whole channel
on forced ranges. The table gives its figures in the CI run.

==============================  ============  ============  ============
Figure                          tt_27C_1v80   ss_0C_1v62    ff_70C_1v98
==============================  ============  ============  ============
Unit current at 0.5 V           100.99 nA     100.56 nA     101.38 nA
Off-switch leakage, unselected  0.00025 nA    0.000012 nA   0.0082 nA
ADC gain                        1.000107      0.999718      0.999619
ADC offset                      -2.81 LSB     -2.96 LSB     -1.65 LSB
ADC fit residual                0.46 LSB      0.57 LSB      0.59 LSB
MIM DNL, INL                    0.12, 0.09    0.11, 0.09    0.13, 0.10
                                LSB           LSB           LSB
10 kOhm on range 8, model and   261, 262      260, 260      264, 263
channel codes
9 MOhm on range 0, model and    927, 927      923, 922      931, 931
channel codes
model_agreement                 0.38 %        0.11 %        0.38 %
calibrated_error, +12 mV        0.267 %       0.309 %       0.251 %
calibrated_error, -12 mV        0.244 %       0.255 %       0.241 %
ENOB                            9.90 bit      9.93 bit      9.84 bit
==============================  ============  ============  ============

The model and the channel differ by one code at most, which is 0.38 % at the
10 kOhm code of 262. The worst calibrated error lies on range 8 between
10 kOhm and 12.6 kOhm at every corner, where the code is lowest. The
calibration removes the ADC offset of 1.7 LSB to 3 LSB along with the level
errors.

The plot gives the reading error of the model before calibration (no added
comparator offset) and after it (offset at plus and minus 12 mV) over 300
resistances from 10 kOhm to 9 MOhm, on the range at which the rule settles
from either end, at the three corners of the CI run.

.. image:: fuksa_read_error.png
   :width: 800px

The plot is made by ``make plots`` (tools/plot_datasheet.py), which rebuilds
the model from the model bench's records and checks it against the
calibrated error that the bench printed.

5. Operation
============

5.1 Conversion
--------------

A conversion runs on the 1 MHz clock in the steps below, counted in clock
cycles from the edge at which the synchronised START edge is taken, two to
three cycles after START rises. N is the settling time of section 5.2.

==========  ==================================================================
Cycle       Event
==========  ==================================================================
0           DONE falls. EN0 to ENk rise, SELREF takes sel_ref, and TRACK and
            SAMPLE rise. The cdac tracks the selected pin while it settles
N           SAMPLE falls and the top plate holds its charge. PREEN rises
N + 1       TRACK falls, the bottom plates leave ADCIN and EN0 to ENk fall
N + 2 to    Ten bit trials, bit 9 first. LATCH is high in the second half of
N + 11      each cycle, which leaves the cdac half a cycle to settle
N + 12      PREEN falls. code, range and over are set and DONE rises
==========  ==================================================================

DONE therefore rises N + 14 to N + 15 cycles after START. A START edge that
arrives while a conversion runs is ignored. The diagram shows one conversion,
one character a half cycle, with the settling window shortened.

::

    cycle      -2  -1   0   1  ..  N  N+1 N+2 N+3 N+4 ..  N+11 N+12
    CLK      _-_-_-_-_-_-_-_-_- .. _-_-_-_-_-_-_-_-_-_- .. _-_-_-_-_-_
    START    _----------_______ .. ___________________ .. ___________
    DONE     -------____________ .. ___________________ .. _______----
    EN[k:0]  _______------------ .. -----______________ .. ___________
    SELREF   _______------------ .. ------------------- .. -----------  (sel_ref = 1)
    TRACK    _______------------ .. -----______________ .. ___________
    SAMPLE   _______------------ .. -__________________ .. ___________
    PREEN    ___________________ .. -------------------- .. -------____
    LATCH    ___________________ .. ______-_-_-_-_-_-_- .. -_-_-______
    BIT[9:0] xxxxxxx 1000000000  ..  1000000000 | trial 9 .. trial 0 | code

SELREF takes sel_ref at the start of a conversion and holds it until the
next one, so a change of sel_ref, range_in, force_range or settle during a
conversion takes effect at the next conversion. The host gives START as one
pulse per conversion, high for at least one clock period, and reads code,
range and over while DONE is high.

5.2 Settling time
-----------------

The settling time is N = max(16, 2^(9 - k)) cycles times the settle
multiplier, which is 512 us at range 0 and 16 us at ranges 5 to 8 with a
multiplier of 1. The 16-cycle floor covers the recovery of VB after all nine
groups switch at range 8. A larger multiplier gives more settling time to a
sensor with more capacitance than the 3 pF of section 3. The table gives the
longest conversion, N + 15 cycles, and the ranges from which 1 kS/s holds.

==========  ========  ========  ========  ==================
Multiplier  Range 0   Range 1   Range 2   1 kS/s holds from
==========  ========  ========  ========  ==================
1           527 us    271 us    143 us    range 0
2           1039 us   527 us    271 us    range 1
4           2063 us   1039 us   527 us    range 2
8           4111 us   2063 us   1039 us   range 3
==========  ========  ========  ========  ==================

5.3 Range selection
-------------------

The next range follows from the code c and the range k of the present
conversion alone, as the table gives, and is clamped to 0 to 8. A forced
range takes range_in instead. over is raised for each code of 1020 or more,
on any range.

=========================  =====================================================
Code c                     Next range
=========================  =====================================================
1020 to 1023 (over range)  0
1001 to 1019               k - 1
450 to 1000                k (hold)
0 to 449                   k + j, for the largest j of at least 1 with
                           (c + 16) x 2^j <= 940
=========================  =====================================================

The 16 codes cover a 3 sigma comparator offset of 12 mV with quantization,
and the 940 covers two levels that are each 3 % off in opposite directions.
A step up therefore lands at or below code 1000 for a steady resistance, so
an over-range code means that the input has changed and the channel restarts
at range 0, the only range that reads every resistance up to 9.9 MOhm. A
range holds when its code is 450 to 1000, or 1000 or less at range 8. From
the opposite end, 10 kOhm settles in three conversions and 9 MOhm in two. A
resistance near a band edge can take four from range 8, for example 1 MOhm
(ranges 8, 0, 2 and 3). Because the rule keeps no history, a change of
resistance or of sel_ref settles within five conversions from any range.

6. Host calibration
===================

The host calibrates each range on two reference resistors connected in turn
to REFRES. Each reference is read with sel_ref high, force_range high and
range_in at the range, while the sensor stays connected and holds SENSOR
near 0 V. The
references sit at 0.50 V and 0.90 V of ideal sensor voltage,
R_low = 0.5 V / I(k) and R_high = 0.9 V / I(k), except R_low at range 8,
which is 10 kOhm, the lowest sensor, so that range 8 is calibrated over the
codes that it reads. The upper reference stays below code 1000 with a level
3 % high and 14 mV of offset. The table gives the references.

=====  ===========  =============  ==============
Range  I(k)         R_low          R_high
=====  ===========  =============  ==============
0      100 nA       5 MOhm         9 MOhm
1      200 nA       2.5 MOhm       4.5 MOhm
2      400 nA       1.25 MOhm      2.25 MOhm
3      800 nA       625 kOhm       1.125 MOhm
4      1.6 uA       312.5 kOhm     562.5 kOhm
5      3.2 uA       156.25 kOhm    281.25 kOhm
6      6.4 uA       78.125 kOhm    140.625 kOhm
7      12.8 uA      39.0625 kOhm   70.3125 kOhm
8      25.6 uA      10 kOhm        35.156 kOhm
=====  ===========  =============  ==============

The host rejects a reference reading that is over range (code 1020 or more)
or above code 1000, and a range whose upper reference does not read a higher
code than its lower one. From the readings r_low and r_high of the two
references, each r = code x VREF / 1024 / I(k), the host takes

    gain = (R_high - R_low) / (r_high - r_low)

    offset = R_low - gain x r_low

and reads a sensor on range k as R = gain x r + offset, with r the
uncalibrated reading of section 1. The gain and offset remove the level
errors, the absolute current and the ADC offset, comparator offset included.
The leakage of the off sense switch into the unselected pin enters the
reference and the sensor readings alike, and the unselected pin must
therefore stay loaded as in use.

7. Noise
========

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of the clocked ADC is an estimate. The model bench
takes the sampled kT/C noise from a .noise run of the sampling network and
the comparator's input noise from a .noise run of the two preamps, divided by
their gain, at its corner. The model adds one draw of each to each
conversion and decision.

==========================  ============  ===========================  ==================
Source                      Plan          Estimate                     Run
==========================  ============  ===========================  ==================
kT/C of the sampling        39 uV rms     54.0 uV (tt), 45.7 uV (ss),  CI run, model bench
network                                   64.2 uV (ff) rms
Comparator input            150 uV rms    82.0 uV (tt), 68.7 uV (ss),  CI run, model bench
                            max           105.3 uV (ff) rms
==========================  ============  ===========================  ==================

The sampled noise is that of the charge held when SAMPLE falls, the
reference-side hold against the top plate and its bottom plates. It lies
above the plan's 39 uV at every corner. The two sources add to 123 uV rms at
ff_70C_1v98, an eighth of an LSB, and the ENOB of section 4.2, which includes
them, is met at every corner.

For scale, one LSB is 977 uV with the 1.0 V full scale.

8. Power
========

The power bench runs the whole channel on the extracted array at
tt_27C_1v80 with a 10 kOhm sensor and START at 1 kHz, the range held at 8,
and averages the VDD and VREF power over one 1 ms frame. IBIAS is taken from
VDD, so its power is included. The bench measures the total only. The table
sets it beside the plan's budget.

============================================  ==========  =====================
Block                                         Budget      Measured
============================================  ==========  =====================
DAC, 256 cells of 100 nA, always on           46 uW
Bias generator, IBIAS and the VB branch       10 uW
Preamps, while PREEN is high                  0.6 uW
Latch, cdac switching and VREF                1 uW
Kit buffers and leakage                       3 uW
Total (limit 120 uW)                          61 uW       66.9 uW (CI run)
============================================  ==========  =====================

The DAC cells alone take 256 x 100.99 nA at 1.8 V, 46.5 uW, from the unit
current of the dac bench (CI run, extracted array). The logic is simulated in
d_cosim and draws no power in ngspice. The OpenROAD flow estimates it at
11.7 uW at 1 MHz with the ss_n40C_1v60 library and 17.3 uW with the
ff_n40C_1v95 library, at OpenSTA's default switching activity (CI run, flow bench).
With the higher of the two, the channel takes about 84 uW.

9. Logic implementation
=======================

fuksa_ctrl goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd with
a 1 MHz clock and is timed at the slowest and fastest libraries of the kit
with a 5 % derate. Both libraries are at -40 C, beyond the channel's 0 C to
70 C, because the library is slower cold than hot at 1.60 V, and the kit has
no library above 1.95 V. The table gives the figures of the CI run's flow bench.

======================  ==========================================
Figure                  Value
======================  ==========================================
Cell area               5046.1 um^2
Die area                10675 um^2
Routing violations      0
Setup slack             296.79 ns (ss_n40C_1v60), 298.66 ns (ff_n40C_1v95)
Hold slack              0.599 ns (ss_n40C_1v60), 0.1427 ns (ff_n40C_1v95)
Power, estimate         11.7 uW (ss_n40C_1v60), 17.3 uW (ff_n40C_1v95)
======================  ==========================================

The logic testbench compares 10531 conversions, six of them cut by a reset,
with the reference range rule and finds no failure. The Icarus reset test
finds no unknown output in 18393 checks over 18 resets.

10. Layout
==========

The DAC array is drawn by layout/fuksa_dac_array.tcl from the kit's Magic
device generators. It holds 18 x 18 cells of 7.2 um x 24.0 um, the 16 x 16
core and a ring of dummy cells whose gate, source and drain are tied to VDD,
in 71,035 um^2 (CI run). Every cell faces the same way, with the 20 um M1
channels running up the cell.

.. image:: fuksa_dac_array.png
   :width: 300px

The groups are placed in common-centroid order. The centroid of each group
of two or more cells lies at the centre of the array. The table gives
the rows of the core from the top.

===========================  ==================================================
Rows                         Groups
===========================  ==================================================
1, 3, 5, 7, 10, 12, 14, 16   8
2, 6, 11, 15                 7
4, 13                        6
8, 9                         5, 4, 3, 2, 1 and 0, with groups 0 and 1 diagonal
                             neighbours at the centre
===========================  ==================================================

Each row carries the metal3 GS, GR and GD lines of the groups in it only,
which keeps each line set near 1 pF (section 4.2). VDD, VC, OUTS, OUTR and
VSS run as metal2 buses in each column. VC runs between two VDD strips and the output
buses sit over VDD local interconnect, which keeps the coupling from VC to the
outputs at 3.33 fF. The substrate ring is VSS, and each cell has two well
taps.

11. Bias, feedback and start-up
===============================

The channel holds no feedback amplifier and no self-biased block, so no
stability or start-up row applies. Every bias is a copy of the IBIAS input
current, which must be supplied from outside. fuksa_bias contains:

- An NMOS diode of IBIAS with lvt cascodes, whose copies sink 1 uA from VC
  and 2 uA from VB.
- A replica of ten unit cells whose cascode drain is tied to VC. It is a
  diode-connected low-voltage cascode that sets VC, with 3.6 pF of MIM and
  the M1 gates of the array on VC.
- An lvt PMOS diode under a res_high_po resistor that sets VB, with 21.6 pF
  of MIM and no buffer.
- A PMOS mirror that sets the preamp tail bias VNB through an NMOS diode.
- A res_high_po divider that sets VCM at VDD/2, with MIM decoupling.

The comparator holds two open-loop resistor-loaded preamps, a StrongARM
latch that is reset whenever LATCH is low, and a set-reset output latch. The
recovery of VC and VB after the groups switch is covered by the channel
bench, which prints the kick of VB and holds the drift of the sensor voltage
before SAMPLE (row sensor_drift).
