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
fuksa_dac_drive     Nine group drives, each putting one of GS, GR and GD of
                    its group at VB and the other two at VDD
fuksa_bias          Cascoded NMOS mirror of IBIAS, a replica of ten cells that
                    sets VC, the cascode gate VB from four legs, VCM and the
                    preamp bias VNB
fuksa_mux           An lvt PMOS force switch from the force bus (OUTS) to
                    each of SENSOR0 to SENSOR23, an lvt transmission gate
                    from each pin and from REFRES to ADCIN, and the decode
                    of PIN, SELREF and TRACK
fuksa_cdac          1,024 cap_mim_m3_1 units of 1 um x 1 um (1,023 binary
                    and the terminating one) with TOP on their top plates,
                    a bottom-plate switch (fuksa_cdac_switch) for each bit,
                    a top-plate switch and a reference-side hold of 1,024
                    of the same units behind the same switch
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
SENSOR0 to     analog     Sensor pins (sensor to VSS), each with its own
SENSOR23                  force switch from OUTS and sense switch to ADCIN
REFRES         analog     Reference pin (reference resistor to VSS), DAC
                          output OUTR and sense input
VREF           analog in  ADC full scale, 1.0 V
IBIAS          analog in  Bias current, 1 uA sourced into the pin
EN0 to EN8     in         Group enables. Range k asserts EN0 to ENk
SELREF         in         1 steers the DAC to REFRES
PIN0 to PIN4   in         Input address. SELREF = 0 and PIN = p force sensor
                          pin p, SELREF = 1 and PIN = 31 select REFRES, and
                          other codes select nothing on that side
TRACK          in         Closes the selected pin's sense switch and puts the cdac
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
address[5:0]                  in         Input to read: 0 to 23 the sensor pins,
                                         63 REFRES
force_range, range_in[3:0]    in         Hold a sensor pin's range at range_in
                                         (a value above 8 is taken as 8)
settle[1:0]                   in         Settling multiplier of 1, 2, 4 or 8
comp                          in         Comparator decision
en[8:0], selref, pin[4:0],    out        Analog controls
track, sample, bits[9:0],
preen, latch
code[9:0], range[3:0],        out        Result, valid while done is high
over, done
address_error                 out        Raised by a START on any other
                                         address, cleared by the next START
                                         that converts
============================  =========  ==========================================

A START on a refused address (32 to 49 included, until the on-chip
reference taps are built) starts nothing and leaves the last result in
place. The logic keeps one range for each sensor pin, which only that pin's
conversions move, and reset sets every pin to range 0. REFRES is always
read on range_in, and its result changes no pin's range.

The address map:

==========  ==========================  ==========================  ===============
Address     Input                       Range                       selref, pin
==========  ==========================  ==========================  ===============
0 to 23     SENSOR0 to SENSOR23         the pin's stored range, or  0, the address
                                        range_in under force_range
24 to 62    refused (address_error)     none                        unchanged
63          REFRES                      range_in                    1, 31
==========  ==========================  ==========================  ===============

A conversion takes its settling window plus 15 clock cycles from the START
edge to DONE. The window is max(16, 2^(9-k)) cycles on range k times the
settle multiplier, and at least 128 cycles times the multiplier after a
conversion that read over range (code 1020 or more): such a reading means
that the pin took less than the DAC current, so the force bus may have
risen toward VDD and pulled VC, which needs that long to bring the current
back within 0.05 % (section 4.6). A scan of the 24 pins in which every pin
holds its range takes the sum of their conversions and the host's delay
from DONE to the next START: 24 x 31 us = 0.74 ms with every pin on
range 8, and 24 x 527 us = 12.6 ms with every pin on range 0, at
multiplier 1.

2.3 Pin characteristics
-----------------------

The table gives the loads and levels of the pins at the three corners. The
capacitances come from one AC point at 1 kHz of the pin bench on the
extracted array (benches/pins.sp, CI run), where the VCM decoupling
behind the cdac's top plate is an AC ground.

=====================  ==========================================================
Pin                    Characteristic
=====================  ==========================================================
SENSOR, REFRES         Read range 0 V to VREF. Every level holds its ratio over
                       0 V to 1.0 V at the pin (row dac_ratio)
SENSOR capacitance     3.60 pF (tt), 4.25 pF (ss), 3.60 pF (ff) while tracking
                       on range 8, DAC output, mux, cdac and wire. 1.80 pF to
                       1.83 pF while idle. At most 6 pF (row pin_capacitance)
REFRES capacitance     4.82 pF (tt), 5.61 pF (ss), 4.28 pF (ff) while tracking
VREF                   1.0 V. It sets the full scale, so the reading before
                       calibration follows it one for one. It draws 2.29 nA on
                       average at 1 kS/s (CI run, power bench), the charge
                       that the cdac takes at its trials. The benches drive
                       it through 20 Ohm
IBIAS                  1 uA sourced into the pin, which sits at 0.676 V (tt),
                       0.708 V (ss) and 0.638 V (ff). The unit current follows
                       it one for one (section 3)
Logic inputs           0 V and VDD. Each drives the A pin of a
                       sky130_fd_sc_hd__buf_2 (1.73 fF in the kit's
                       tt_025C_1v80 Liberty)
COMP                   Output of a sky130_fd_sc_hd__buf_2, 0 V and VDD
=====================  ==========================================================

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
Sensor                   10 kOhm to 9 MOhm with 3 pF on the pin; each
                         unselected pin held near 0 V by its own sensor
Reference pin            35 kOhm with 3 pF while the sensor is read
Clock                    1 MHz
Settle multiplier        1 for every figure of section 4; 2 or more to
                         settle a 3 pF sensor within half an LSB
                         (section 5.2)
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

Each figure below names the run that made it. The table lists the runs.

.. list-table::
   :header-rows: 1
   :widths: 15 50 35

   * - Run
     - Command
     - Contents
   * - CI run
     - ``.ci/run`` on a clean clone of commit 49eab27 (2026-12-24) under a
       folder with capitals, which runs ``signoff run`` on
       signoff/fuksa.toml and signoff/dac_array.toml. The runs of commit
       e74efdc, whose circuits, benches and product code are the same, gave
       the same figures; the README gives the times of each
     - Every transistor row, the mux, switching and input benches, the model
       bench at each corner, the logic testbench, the Icarus reset test and
       the stock OpenROAD flow, the drawn array's DRC, LVS and extraction,
       and the four planted faults
   * - Convergence run
     - ``signoff sim corners/convergence.toml channel`` of ``make
       convergence`` on commit e74efdc, outside CI, compared by
       ``python3 -m fuksa.convergence`` with the channel runs of a CI run of
       that commit, which match the CI run's
     - The eight channel readings of CI with reltol=1e-4 and half the step
       cap, beside CI's

The source column says what was simulated. "Extracted array" means that the
DAC array is simulated from its Magic extraction (capacitance only) while the
bias, drive, mux, cdac, comparator and kit buffers are schematics.
"Schematic" means that no drawn block is in the run. "Model" means the
Python channel model, whose parameters come from block simulations at the
same corner.

4.2 Electrical characteristics
------------------------------

The table gives the channel's characteristics over the operating conditions
of section 3, as the least, typical (tt_27C_1v80) and greatest figure over the
three corners of the CI run. Figures marked E are estimates from the model.

.. list-table::
   :header-rows: 1
   :widths: 30 25 10 10 10 15

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Source
   * - Resolution
     -
     -
     - 10 bit
     -
     - design
   * - Full scale
     - VREF = 1.0 V
     -
     - 1.0 V
     -
     - design
   * - Sensor resistance
     - calibrated, 2 % max error
     - 10 kOhm
     -
     - 9 MOhm
     - specification
   * - Unit current I(0)
     - IBIAS 1 uA, 100 MOhm across
     - 100.56 nA
     - 100.99 nA
     - 101.38 nA
     - extracted array
   * - Level ratio error, every level
     - pin 0 V to 1.0 V
     -
     - 0.0005 %
     - 0.0064 %
     - extracted array
   * - Level ratio error, 10 mismatch samples
     - tt_27C_1v80
     -
     -
     - 0.92 %
     - extracted array
   * - Output leakage, every cell off
     - pin 0 V to 1.0 V
     -
     - 0.0005 nA
     - 0.0065 nA
     - extracted array
   * - DAC current error 16 us after a switch
     - range 0 to 8, SELREF change
     -
     - 0.029 %
     - 0.033 %
     - extracted array
   * - Comparator offset, one sigma
     - 30 samples, tt_27C_1v80
     -
     - 1.28 mV
     -
     - schematic
   * - Reading error before calibration
     - 10 kOhm and 9 MOhm
     - 0.33 %
     - 0.91 %
     - 1.09 %
     - extracted array
   * - Reading error after calibration
     - 10 kOhm to 9 MOhm, offset 12 mV
     - 0.331 %
     - 0.331 %
     - 0.400 %
     - model
   * - ENOB
     - including noise estimates
     - 9.85 bit
     - 9.90 bit
     - 9.93 bit
     - model, E
   * - ADC offset
     - eight-conversion fit
     - -0.91 LSB
     - -0.15 LSB
     - +0.23 LSB
     - model
   * - Input noise, kT/C and comparator
     - rms, at the comparator input
     - 79 uV
     - 96 uV
     - 122 uV
     - model, E
   * - Conversion time
     - range k, multiplier m
     -
     - (max(16, 2^(9-k)) x m + 15) us
     -
     - design
   * - Average power
     - 1 kS/s, 10 kOhm, range 8
     -
     - 77.8 uW
     -
     - extracted array

4.3 Specification
-----------------

The table gives each row of the specification and of the project with its
limit and its worst figure over the corners. Rows marked stretch are printed
and gate nothing, and rows marked project are the project's own.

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
     - 0.92 %
     - tt_27C_1v80, worst of 10 samples
     - extracted array
     - CI run, dac bench
   * - array_ratio, the drawn array alone
     - 3 % max
     - 0.0064 %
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
     - 0.91 % at 9 MOhm
     - tt_27C_1v80
     - extracted array
     - CI run, channel bench
   * - read_error, 10 k and 9 MOhm before calibration
     - 5 % max
     - 1.09 % at 10 kOhm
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
     - 77.8 uW
     - tt_27C_1v80
     - extracted array
     - CI run, power bench
   * - calibrated_error, 10 kOhm to 9 MOhm, comparator offset at 3 sigma
     - 2 % max
     - 0.400 % at 265 kOhm
     - ff_70C_1v98
     - model
     - CI run, model bench
   * - calibrated_error_stretch (stretch)
     - 1 % max
     - 0.400 %
     - ff_70C_1v98
     - model
     - CI run, model bench
   * - adc_enob (stretch)
     - 9.3 bit min
     - 9.85 bit
     - ff_70C_1v98
     - model
     - CI run, model bench
   * - model_agreement, uncalibrated 10 kOhm and 9 MOhm
     - 0.5 % max
     - 0.38 % at 10 kOhm (codes 264 and 265)
     - ff_70C_1v98
     - model against the channel on the extracted array
     - CI run, model bench
   * - model_pin_agreement (project), sampled pin voltage
     - 0.1 % max
     - 0.042 % at 9 MOhm
     - ss_0C_1v62
     - model against the channel on the extracted array
     - CI run, model bench
   * - model_settling (project), conversions until the range holds, every
       resistance, start range, level pattern and offset, after a change,
       and for each pin of a 24-pin scan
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
     - 12951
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
   * - flow_antenna (project), antenna violations
     - 0 max
     - 0
     -
     - routed logic
     - CI run, flow bench
   * - flow_max_slew, flow_max_capacitance, flow_max_fanout (project)
     - 0 max
     - 0, 0, 0
     - both libraries
     - routed logic
     - CI run, flow bench
   * - flow_setup_slack, 5 % derate
     - 0 ns min
     - 296.70 ns
     - ss_n40C_1v60 library
     - routed logic
     - CI run, flow bench
   * - flow_hold_slack, 5 % derate
     - 0 ns min
     - 0.1664 ns
     - ff_n40C_1v95 library
     - routed logic
     - CI run, flow bench
   * - sensor_drift (project), sensor voltage over the 4 us before SAMPLE
     - 0.05 % max
     - 0.0040 % at 9 MOhm
     - ss_0C_1v62
     - extracted array
     - CI run, channel bench
   * - switch_settling (project), DAC current 16 us after a range step or
       a SELREF change, and 128 us after an open pin
     - 0.05 % max
     - 0.033 %
     - ss_0C_1v62
     - extracted array
     - CI run, switching bench
   * - pin_capacitance (project), SENSOR while tracking
     - 6 pF max
     - 4.25 pF
     - ss_0C_1v62
     - extracted array
     - CI run, pins bench
   * - mux_bus_voltage (project), force bus at 25.6 uA with the pin at 0 to
       1.0 V
     - 1.05 V max
     - 1.031 V
     - ss_0C_1v62
     - extracted array
     - CI run, mux bench
   * - mux_delivered_current (project), current into the pin against its
       current into 0 V, same sweep
     - 0.1 % max
     - 0.025 %
     - ff_70C_1v98
     - extracted array
     - CI run, mux bench
   * - mux_leakage (project), off force and sense switches on the force bus
       and ADCIN at 0.9 V
     - 1 nA max
     - 0.194 nA
     - ff_70C_1v98
     - schematic
     - CI run, mux bench
   * - input_load (project), current that the tracking ADC input draws
       from the read pin, 0 to 1.0 V
     - 1 nA max
     - 0.224 nA
     - ff_70C_1v98
     - schematic
     - CI run, input bench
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
     - 0 errors, match
     -
     - layout
     - CI run

The channel bench prints one conversion a line until the range holds. 10
kOhm and 9 MOhm start at the range farther from their own, 100 kOhm and
1 MOhm at their own range. The table gives the conversions of the CI run as
range:code and the uncalibrated error of the last one, on the extracted
array.

===========  ========  ===========================  =======
Corner       Sensor    Conversions                  Error
===========  ========  ===========================  =======
tt_27C_1v80  10 kOhm   0:0, 5:32, 8:264             0.71 %
tt_27C_1v80  100 kOhm  6:661                        0.86 %
tt_27C_1v80  1 MOhm    3:826                        0.83 %
tt_27C_1v80  9 MOhm    8:1023, 0:930                0.91 %
ss_0C_1v62   10 kOhm   0:0, 5:32, 8:263             0.33 %
ss_0C_1v62   9 MOhm    8:1023, 0:927                0.59 %
ff_70C_1v98  10 kOhm   0:0, 5:32, 8:265             1.09 %
ff_70C_1v98  9 MOhm    8:1023, 0:931                1.02 %
===========  ========  ===========================  =======

The unit current of range 0 is 100.99 nA at tt_27C_1v80, 100.56 nA at
ss_0C_1v62 and 101.38 nA at ff_70C_1v98 (CI run, dac bench, extracted
array). The bench's 100 MOhm across the IBIAS source adds 1.12 %, 0.91 % and
1.34 % of it.

4.4 Level ratio error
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

4.5 Channel model
-----------------

The model bench simulates the blocks at its corner and builds the channel
model from those runs: the level currents and the leakage against the pin
voltage on the extracted array, the tracking load and the off-switch
leakage of the unselected pins loaded as in use, the capacitance of the DAC
outputs and of the tracking front end from one AC point each, the ADC's gain
and offset from a transient of eight conversions of the mux, cdac and
comparator, the MIM mismatch of the kit for the ADC's nonlinearity, and the
noise estimates of section 7. Each pin settles through the sensor, its
capacitance and the DAC's output conductance, from 0 V and from 0.55 V
(section 5.2), and is sampled at the end of its settling window. The bench
checks the model against two conversions of the whole channel on forced
ranges, on their codes and on their sampled pin voltages. The table gives
its figures in the CI run.

==============================  ============  ============  ============
Figure                          tt_27C_1v80   ss_0C_1v62    ff_70C_1v98
==============================  ============  ============  ============
Unit current at 0.5 V           100.99 nA     100.56 nA     101.38 nA
Off-switch leakage, unselected  0.00025 nA    0.000014 nA   0.0084 nA
Tracking load of the read pin   0.0061 nA     0.00027 nA    0.224 nA
ADC gain                        0.999926      0.999437      1.000190
ADC offset                      -0.15 LSB     +0.23 LSB     -0.91 LSB
ADC fit residual                0.44 LSB      0.32 LSB      0.44 LSB
MIM DNL, INL                    0.12, 0.09    0.11, 0.09    0.13, 0.10
                                LSB           LSB           LSB
SENSOR pin with 3.1 pF of       8.05 pF       8.88 pF       7.35 pF
sensor and wire
9 MOhm time constant, range 0   72.4 us       79.9 us       66.1 us
9 MOhm step left at SAMPLE      0.085 %       0.16 %        0.043 %
10 kOhm on range 8, model and   264, 264      263, 263      264, 265
channel codes
9 MOhm on range 0, model and    929, 929      924, 925      931, 931
channel codes
Sampled pin, 10 kOhm, model     258.551,      257.448,      259.549,
and channel                     258.514 mV    257.410 mV    259.508 mV
Sampled pin, 9 MOhm, model      907.988,      903.478,      909.967,
and channel                     908.150 mV    903.857 mV    910.027 mV
model_agreement                 0 %           0.108 %       0.377 %
model_pin_agreement             0.0178 %      0.0420 %      0.0157 %
calibrated_error, +12 mV        0.301 %       0.351 %       0.400 %
calibrated_error, -12 mV        0.331 %       0.390 %       0.279 %
calibrated_error, no noise      0.318 %       0.351 %       0.331 %
Reference class for 2 %, 1 %    0.91 %,       0.93 %,       0.97 %,
                                0.45 %        0.37 %        0.45 %
ENOB                            9.90 bit      9.93 bit      9.85 bit
==============================  ============  ============  ============

At 9 MOhm the model's pin voltage lies 0.007 % to 0.042 % below the
channel's. The channel's pin does not start from 0 V, because the force bus,
ADCIN and the cdac's bottom plates bring the previous conversion's charge
onto it when TRACK rises, while the model's agreement run starts it from
0 V, and at 9 MOhm the pin is still settling. At 10 kOhm, where the pin
settles fully, the model lies 0.014 % to 0.016 % above the channel, a
difference of the level current or of the loading that this run does not
separate. The codes differ by one at 10 kOhm at ff_70C_1v98, where the pin
samples 265.74 LSB in the channel and 265.78 LSB in the model: the model's
fitted offset of -0.91 LSB takes it below code 265, which the channel's
conversion read, within the fit's residual of 0.44 LSB. The calibrated error is searched on both sides of
every code edge of every range at which the code holds, about 20,300 points
a corner, with one noise generator for each offset sign. The worst points
lie outside the two references of their range, where the calibration
extrapolates: 4.49 MOhm on range 0 (tt_27C_1v80), below its 5 MOhm
reference, 617 kOhm on range 4 (ss_0C_1v62), above its 562.5 kOhm
reference, and 265 kOhm on range 4 (ff_70C_1v98), below its 312.5 kOhm
reference.

The plot gives the reading error of the model before calibration (no added
comparator offset) over 300 resistances from 10 kOhm to 9 MOhm, on the range
at which the rule settles from either end, and after it (offset at plus and
minus 12 mV) at every code edge that the model bench searches, at the three
corners of the CI run.

.. image:: fuksa_read_error.png
   :width: 800px

The plot is made by ``make plots`` (tools/plot_datasheet.py), which rebuilds
the model from the model bench's records and checks it against the
calibrated error that the bench printed.

4.6 Switching transients
------------------------

A change of range or of SELREF switches up to nine gate lines at once, whose
charge lifts VB. The switching bench (bias, drive, mux and extracted array,
the controls through kit buffers, 10 kOhm and 3 pF on pin 5, the other
sensor pins loaded as in the channel, 35 kOhm and 3 pF on REFRES, and ADCIN
loaded with the tracking cdac's 2.4 pF) steps range 0 to range 8, switches
SELREF to the reference and back, then selects the open pin 4 and returns to
pin 5, all on range 8. It compares each output current 16 us after a range
or SELREF change, the settling floor of the upper ranges, and 128 us after
the return from the open pin, the logic's floor after an over-range
reading, with its value at the end of the window. The table gives the CI
run.

===========  ============  =========  =============  =========  ==========  ========
Corner       Range 0 to 8  VB kick    SELREF, worst  VB kick    Open pin,   Open bus
                                                                128 us
===========  ============  =========  =============  =========  ==========  ========
tt_27C_1v80  0.0031 %      52.0 mV    0.029 %        65.1 mV    0.0028 %    1.80 V
ss_0C_1v62   0.0039 %      55.2 mV    0.033 %        69.3 mV    0.0021 %    1.62 V
ff_70C_1v98  0.0025 %      45.7 mV    0.021 %        57.0 mV    0.0037 %    1.93 V
===========  ============  =========  =============  =========  ==========  ========

The current is high at 16 us, because the replica loop pulls VC down while
VB is high and VC recovers with the loop's time constant of about 15 us.
The four legs of the VB generator return VB with a time constant of 1.3 us
to 1.8 us. An open pin lets the force bus rise to VDD, where the selected M1
devices leave saturation and pull VC, and the logic's 128-cycle floor gives
the current time to come back within 0.05 %.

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
0           DONE falls. EN0 to ENk rise, SELREF and PIN take the address,
            and TRACK and SAMPLE rise. The cdac tracks the selected pin
            while it settles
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
    SELREF   _______------------ .. ------------------- .. -----------  (address 63)
    TRACK    _______------------ .. -----______________ .. ___________
    SAMPLE   _______------------ .. -__________________ .. ___________
    PREEN    ___________________ .. -------------------- .. -------____
    LATCH    ___________________ .. ______-_-_-_-_-_-_- .. -_-_-______
    BIT[9:0] xxxxxxx 1000000000  ..  1000000000 | trial 9 .. trial 0 | code

SELREF and PIN take the address at the start of a conversion and hold it
until the next one, so a change of the address or settle during a
conversion takes effect at the next conversion. force_range and range_in are
read again when the conversion ends and set the pin's stored range, so a
change of either during a conversion already sets that pin's next range. k
is the range of the selected pin, or range_in for REFRES and a forced range.
The host gives START as one pulse per conversion, high for at least one
clock period, and reads code, range and over while DONE is high.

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

The pin settles from near 0 V when a conversion starts. On ranges 0 to 5 the
window and the largest resistance that the range holds (code 1000,
9.77 MOhm / 2^k) scale together, so a pin reaches half an LSB of code 1000
when R x C is at most N / ln(2000), 6.9 pF per unit of the multiplier.
Ranges 6 to 8 allow more, because their 16-cycle floor is longer than their
resistances need. The pins bench reads the pin's own capacitance while
tracking as 3.60 pF to 4.25 pF (section 2.3). The model takes 4.25 pF to
5.78 pF from its own block runs, the DAC outputs and the tracking front end
taken one AC point each, and its figures below are the more pessimistic.
The table gives the largest sensor capacitance that each multiplier leaves
with the model's 5.78 pF at ss_0C_1v62.

==========  ============  ==================
Multiplier  Pin and       Sensor capacitance
            sensor
==========  ============  ==================
1           6.9 pF        1.1 pF
2           13.8 pF       8.0 pF
4           27.6 pF       21.8 pF
8           55.2 pF       49.4 pF
==========  ============  ==================

At the operating condition of section 3 (3 pF of sensor and 0.1 pF of
wire on the pin besides its own capacitance), the model bench prints the
worst settling error of any reading that holds its range, over 300
resistances from 10 kOhm to 9 MOhm, from a pin start at 0 V and at 0.55 V.
A newly selected pin starts where the force bus and ADCIN share the last
pin's charge with it, 0.418 V to 0.455 V after a pin at 0.9 V (mux bench,
start_v, extracted array). A pin read in range holds the bus at most
1.05 V (row mux_bus_voltage), so 0.55 V bounds the start after every
reading in range; after an over-range reading the bus stands near VDD, and
the next conversion settles for at least 128 cycles times the multiplier.
The table gives the CI run's figures (model, built from the schematic with
the extracted array), in LSB at the sampled code.

==========  ============  ============  ============
Multiplier  tt_27C_1v80   ss_0C_1v62    ff_70C_1v98
==========  ============  ============  ============
1           1.33 LSB      2.63 LSB      0.71 LSB
2           0.0018 LSB    0.0069 LSB    0.0005 LSB
4           below         below         below
            0.0001 LSB    0.0001 LSB    0.0001 LSB
8           0             0             0
==========  ============  ============  ============

With 3 pF of sensor capacitance, multiplier 1 leaves up to 2.63 LSB
(0.26 % of full scale) at the top of the slowest ranges, and multiplier 2
or more settles within half an LSB at every corner. The model carries that
settling, so the calibrated error of section 4.3, taken at multiplier 1,
includes it, and the model's range checks run from both ends of the start.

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
range holds when its code is 450 to 1000, and also below 450 at range 8 and
1001 to 1019 at range 0, where the rule has no range to move to. From the
opposite end, 10 kOhm settles in three conversions and 9 MOhm in two. A
resistance near a band edge can take four from range 8: 1 MOhm read
8:1023, 0:103, 2:413 and 3:826 in the CI run of commit 74dad8f, whose
channel bench started it from range 8, because (103 + 16) x 4 is 476 and
(103 + 16) x 8 is over 940, and (413 + 16) x 2 is 858. Because the rule
keeps no history, a change of resistance settles within five conversions
from any range.

6. Host calibration
===================

The host calibrates each range on two reference resistors connected in turn
to REFRES. Each reference is read at address 63 with range_in at the
range, while the sensor stays connected and holds SENSOR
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

The host rejects a reference reading that is over range (code 1020 or more),
above code 1000, or more than 10 % and 16 codes away from the code that the
reference's nominal value gives, so that a reference that reads 20 % off is
refused with an error. The window holds level errors of 3 %, the ADC's gain,
a 12 mV comparator offset and the reference tolerance. The host also rejects
a range whose upper reference does not read a higher code than its lower
one. From the readings r_low and r_high of the two
references, each r = code x VREF / 1024 / I(k), the host takes

    gain = (R_high - R_low) / (r_high - r_low)

    offset = R_low - gain x r_low

and reads a sensor on range k as R = gain x r + offset, with r the
uncalibrated reading of section 1. The gain and offset remove the level
errors, the absolute current and the ADC offset, comparator offset included.
The leakage of the off sense switch into the unselected pin enters the
reference and the sensor readings alike, and the unselected pin must
therefore stay loaded as in use.

The references' own tolerance passes into the readings, most at the lowest
codes of a range, which the calibration extrapolates below its 0.5 V
reference. The model bench draws every reference within a 0.1 % class for
the calibrated error of section 4.3, and finds the largest tolerance at which
the worst pairing of the two references of each range still meets the
limit. The table gives it from the CI run, and the class that the host
needs.

==========================  ===========  ===========  ===========  ===========
Calibrated error            tt_27C_1v80  ss_0C_1v62   ff_70C_1v98  Class
==========================  ===========  ===========  ===========  ===========
2 % (specification)         0.91 %       0.93 %       0.97 %       0.5 %
1 % (stretch)               0.45 %       0.37 %       0.45 %       0.25 %
==========================  ===========  ===========  ===========  ===========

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
kT/C of the sampling        39 uV rms     50.0 uV (tt), 40.5 uV (ss),  CI run, model bench
network                                   62.1 uV (ff) rms
Comparator input            150 uV rms    82.0 uV (tt), 68.4 uV (ss),  CI run, model bench
                            max           105.3 uV (ff) rms
==========================  ============  ===========================  ==================

The sampled noise is that of the charge held when SAMPLE falls, the
reference-side hold against the top plate and its bottom plates. It lies
above the plan's 39 uV at every corner. The two sources add to 122 uV rms at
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
Total (limit 120 uW)                          61 uW       77.8 uW (CI run)
============================================  ==========  =====================

The DAC cells alone take 256 x 100.99 nA at 1.8 V, 46.5 uW, from the unit
current of the dac bench (CI run, extracted array). The VB generator has four
legs of 2 uA where the budget took one, so that VB recovers within the
16-cycle floor (section 4.6), which adds about 10.8 uW to the bias
generator. VREF draws 2.29 nA on average. The logic is simulated in d_cosim
and draws no power in ngspice. The OpenROAD flow estimates it at 12.5 uW at
1 MHz with the ss_n40C_1v60 library and 18.7 uW with the ff_n40C_1v95
library, at OpenSTA's default switching activity (CI run, flow bench). With
the higher of the two, the channel takes about 97 uW.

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
Cell area               10353.7 um^2
Die area                21759.2 um^2
Routing violations      0
Antenna violations      0
Max slew, capacitance   0, 0 and 0 pins at both libraries (fanout limit 16,
and fanout violators    set in the SDC because the kit's Liberty has none)
Setup slack             296.70 ns (ss_n40C_1v60), 298.62 ns (ff_n40C_1v95)
Hold slack              0.6670 ns (ss_n40C_1v60), 0.1664 ns (ff_n40C_1v95)
Power, estimate         12.5 uW (ss_n40C_1v60), 18.7 uW (ff_n40C_1v95)
======================  ==========================================

The logic testbench compares every output with a reference sequence after
every clock edge through 12951 conversions, 11 of them cut by a
reset, with 48 refused STARTs, and changes the address, range_in,
settle and force_range in each phase of a conversion (CI run). It finds no
failure. The Icarus reset test finds no unknown output in 54484
checks over 19 resets.

10. Layout
==========

The DAC array is drawn by layout/fuksa_dac_array.tcl from the kit's Magic
device generators. It holds 18 x 18 cells of 7.2 um x 24.0 um, the 16 x 16
core and a ring of dummy cells whose gate, source and drain are tied to VDD,
in 71,035 um^2 (CI run). Every cell faces the same way, with the 20 um M1
channels running up the cell.

.. image:: fuksa_dac_array.png
   :width: 300px

The picture is drawn by tools/plot_layout.py from the GDS that
layout/fuksa_dac_array.tcl writes (``make layout-png``), and its PNG
description says so.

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
which keeps each line set near 1 pF (section 4.3). VDD, VC, OUTS, OUTR and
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
  and 8 uA from VB.
- A replica of ten unit cells whose cascode drain is tied to VC. It is a
  diode-connected low-voltage cascode that sets VC, with 3.6 pF of MIM and
  the M1 gates of the array on VC.
- Four equal legs, each an lvt PMOS diode under a res_high_po resistor,
  that set VB, with 21.6 pF of MIM and no buffer.
- A PMOS mirror that sets the preamp tail bias VNB through an NMOS diode.
- A res_high_po divider that sets VCM at VDD/2, with MIM decoupling.

The comparator holds two open-loop resistor-loaded preamps, a StrongARM
latch that is reset whenever LATCH is low, and a set-reset output latch. The
recovery of VC and VB after the groups switch is covered by the switching
bench (row switch_settling, section 4.6) and by the channel bench, which
prints the kick of VB and holds the drift of the sensor voltage before
SAMPLE (row sensor_drift).
