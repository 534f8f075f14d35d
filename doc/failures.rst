=======================
FUKSA Design Failures
=======================

1. Failures and fixes
=====================

Each note below gives a failure met while the channel was brought up on
transistors and its DAC array was drawn, its cause and the fix that the design
now carries.

1.1 Logic co-simulation hung at the first output change
-------------------------------------------------------

The channel bench stopped advancing at the first edge that the logic drove
out, with no message. ngspice's Icarus shim (``ivlng``) hangs when an output
vector of the d_cosim model is wider than 32 bits, and the first wrapper
carried 40. The code bus was taken out of the wrapper, which now drives 30
bits, because the trial bits already hold the code while DONE is high.

1.2 VREF switch outside the model bins
--------------------------------------

The first cdac netlist used ``pfet_01v8_lvt`` at L = 0.15 um for the VREF
bottom-plate switch, and ngspice found no model bin for it. The kit's lvt
PMOS starts at L = 0.35 um, so the switch is W = 2 um, L = 0.35 um.

1.3 Latch pulse on the same edge as the trial bits
--------------------------------------------------

The first sequencer raised LATCH on the clock edge that also set the next
trial bit, so the StrongARM would have decided on a top plate that had not
moved yet. The pulse now covers the second half of each trial cycle, which
gives the cdac 500 ns to settle before every decision.

1.4 Preamp tail bias from the wrong diode
-----------------------------------------

The bias generator gave VNB from a W = 2 um, L = 1 um diode at 1 uA, while
the preamp tails (W = 16 um, L = 2 um) were sized against a W = 2 um,
L = 2 um diode at 2 uA, which the comparator bench uses. The tails would
have run at a different current in the channel than on their own bench. The
VNB branch now carries 2 uA into a W = 2 um, L = 2 um diode.

1.5 Time reversal in the Icarus shim
------------------------------------

Two of the four channel runs at tt_27C_1v80 were voided by ``Error: time
reversal ... in Icarus Shim VPI``. ngspice advances the logic to the end of a
trial step and, when the analog step is rejected, backs up by up to 80 ns,
which the shim reports as an error once the logic is more than one time unit
ahead. The wrapper now runs with a time unit of 100 ns and the benches cap the
analog step at 100 ns, so a back-up never exceeds one unit. Every event of the
logic falls on a clock edge, and the outputs reach the analog at most one unit
after the edge, which still leaves the cdac 400 ns before each decision.

1.6 Range lock after a change of resistance
-------------------------------------------

The first range rule could lock on a wrong range when the resistance changed
before a hold. With 9 MOhm on a forced range 7 (over range), followed by
10 kOhm, the logic visited ranges 7, 0 and 6 and then stayed at range 6 with
code 65, because the mask of over-range ranges blocked every step up and only
a hold cleared it. The rule is now memoryless: the next range follows from the
code and the range alone, and a step up keeps (c + 16) x 2^j <= 940, so a
steady resistance never lands over range and every over-range code restarts
at range 0. The same sequence now visits ranges 7, 0, 5 and 8, and its test in
tests/test_ranging.py passes.

1.7 Comparator trip points set by the integrator
------------------------------------------------

The first comparator bench tripped at -3.7 mV on a rising ramp and at
+6.5 mV on a falling one, without mismatch. The latch decides in 0.2 ns to
0.3 ns, and the default trapezoidal method stepped about 0.5 ns across the
LATCH edge, which rang and decided 320 mV at the latch input wrongly. The
comparator bench runs Gear integration with reltol of 1e-4, and a run with a
20 ps step limit gives the same trip points. The channel and power benches
use Gear too. Two channel runs at ss_0C_1v62 (10 kOhm and 100 kOhm), run by
hand outside CI, gave the same conversions with Gear as with the trapezoidal
method, in about 320 s against about 800 s.

1.8 Hysteresis from the set-reset latch
---------------------------------------

With accurate integration the comparator still leaned towards its previous
decision by 0.32 mV at tt_27C_1v80. The NAND set-reset latch loaded the
StrongARM outputs with a gate capacitance that depended on its stored state.
Skewed inverters, which trip near 0.75 V and ignore the common-mode dip of the
losing side, now drive a NOR set-reset latch, and the hysteresis is below the
bench's 0.1 mV resolution.

1.9 Offset sigma close to its target
------------------------------------

The first preamp pair of 10 um^2 per device gave an estimated 2.1 mV offset
sigma against the 2.5 mV target, too close for a 30-sample estimate. The pair
is now W = 20 um, L = 1 um, and the bench gives 1.27 mV over 30 samples at
tt_27C_1v80.

1.10 Channel run on a stale logic image
---------------------------------------

The first channel run after the range rule changed stepped from code 0 at
range 0 to range 8, which only the old rule does. ``signoff sim`` loads
build/rtl/fuksa_ctrl.vvp as it finds it and does not rebuild it, and the RTL
had been edited after ``make all``. Run ``make rtl`` (or ``make all``) before
any channel or power run. CI builds the image before every sign-off run.

1.11 Bias node missing from the channel record
----------------------------------------------

``wrdata`` of the bare vector ``xchannel.vb`` writes the header
``xchannel.vb``, which the record reader does not map to ``vb``, so the VB
kick could not be read. The deck now writes ``v(xchannel.vb)``.

1.12 Unit current 3.3 % low at ss_0C_1v62
-----------------------------------------

The 10 kOhm reading at ss_0C_1v62 was 3.11 % off, and 1.8 % of it was the
DAC current. An operating point of the dac bench at range 0 gave 96.65 nA per
cell. The copy of IBIAS into VC ran with its drain at VC (0.287 V) while the
diode sat at 0.703 V, and sank 2.66 % less than IBIAS. The dac and leakage
benches also put their 100 MOhm from IBIAS to ground (0.70 % low) where the
plan and the channel bench put it across the current source (0.92 % high).
The replica gave the array cell its current within 0.001 %, the cascode output
resistance cost 0.025 % from 0 V to 1.0 V, and leakage nothing. Every copy of
IBIAS now sits under an lvt cascode whose gate is at IBIAS, the diode has the
same cascode, and every mirror device holds about 0.18 V on its drain. The
copy into VC is within 0.31 % of the diode at ss_0C_1v62, and both benches put
the 100 MOhm across the source. The 10 kOhm reading at ss_0C_1v62 fell to
0.82 % on the schematic.

1.13 Array schematic refused by LVS
-----------------------------------

The first LVS of the drawn array failed because the array netlist still held
the estimated wire capacitors of the schematic, which no layout can match.
The generator no longer writes them, and the drive keeps its own.

1.14 Metal1 spacing in the first array layout
---------------------------------------------

KLayout found 2968 m1.2 errors and Magic 6072 met1.2 errors. The kit's
device generator centres a device that is contacted on one side on its
bounding box, so each channel sat 0.18 um off the placement point and the
cascode drain pads touched the X strap. The script now places each device
with that offset.

1.15 Well taps too far from the M1 ends
---------------------------------------

Magic reported 36 LU.3 errors, because the far end of each 20 um M1 lay more
than 15 um from an n-tap. Every cell now has a second well tap at its bottom.

1.16 Output buses coupled to VC in the drawn array
--------------------------------------------------

On the first extraction of the array, the 10 kOhm reading at range 8 drifted
by 0.17 % over the 4 us before SAMPLE (limit 0.05 %), and the reading at
tt_27C_1v80 rose from 0.82 % to 1.58 %. The metal2 bus of VC ran between the
OUTS and OUTR buses in every column, with 682 fF to OUTS and 409 fF to OUTR.
Each step of the sensor voltage at a range change put charge on VC, which
sets the current of every cell and recovers through the replica in about
15 us, longer than the 16 us settling time of the upper ranges allows. A run
with only those two capacitors deleted from the extracted netlist gave 0.82 %
and 0.025 %. VC now runs between two VDD strips, metal1 VDD plates cover the
M1 gates, and the output buses sit over VDD local interconnect between the M1
pairs. VC has 3.3 fF to the outputs, the project row array_vc_outputs holds it
to 10 fF, and the drift is below 0.01 % at every corner.

1.17 Fringe from the M1 poly to the output buses
------------------------------------------------

With the VDD plates and strips in place, 15.0 fF and 13.9 fF still remained
between VC and the outputs. Magic's fringe rule reaches from each M1 poly edge
to metal2 up to 8 um away and counts a shield only where it lies under the
receiving wire, so wider plates changed nothing. A VDD local interconnect
strip under each output bus removed it, for about 30 fF more on each output.


1.18 Hold buffers stopped the clock tree
----------------------------------------

The first run of the OpenROAD flow stopped in clock tree synthesis with
RSZ-0060 (maximum buffer count) after 133 hold buffers. The SDC set one clock
uncertainty of 0.5 ns, which applied to hold as well as setup. The SDC now
gives 0.5 ns for setup and 0.05 ns for hold, and the flow finds no hold
violation.

1.19 A case statement on strings in Icarus
------------------------------------------

Icarus 13 ran a ``case`` on string phase names wrongly in the logic testbench,
printing an operand width warning and still exiting with 0. The testbench now
uses integer phase codes, and the bench runners fail on any output to stderr.

1.20 Logic power read from a timing report
------------------------------------------

The first reader of the flow's power took a "Corner: slow" line of a timing
path for the power report's corner. It now reads only the power section, and
tests/test_flow.py holds it to a captured report.

1.21 Looser truncation tolerance changed the codes
--------------------------------------------------

ngspice cuts the truncation tolerance to 1 once XSPICE devices are present.
Restoring the usual 7 with ``.options xtrtol=7`` made the channel runs about
40 % faster, but at ff_70C_1v98 the 10 kOhm reading moved from 0.33 % to
2.34 % and the 9 MOhm reading from 1.13 % to 0.04 %. A later pair of
forced range-8 runs at ff_70C_1v98 found the mechanism. The sensor, ADCIN,
TOP and REFSIDE agreed to about 0.1 mV through the fourth trial with both
settings, and with xtrtol=7 the latch took one 108 ps step across its
regeneration, where the tolerance that ngspice chooses takes 6 ps to 10 ps.
Both latch nodes fell together within that step and swapped order, so the
latch resolved bit 4 against a -476 mV preamp output. No charge was lost
from TOP and no bench source moved. The channel and power benches keep the
tolerance that ngspice chooses, and ``make convergence`` shows that a
tighter reltol and half the step cap give the same codes. KLU, which gives the same power, now solves
the power bench as well as the channel bench.

1.22 Two more trials to shorten the channel runs
------------------------------------------------

The CI run on commit f9936df took 217.5 CPU minutes, over its budget of
about 150, and the channel bench is the largest part of it (section 6.1 of
the README). Two changes to benches/channel.sp were run outside CI with
``signoff sim signoff/fuksa.toml channel`` on the extracted array, and
neither is adopted.

- A largest time step of 0.5 us in place of 0.1 us gave the same
  conversions in seven of the eight runs, each about a tenth faster, but the
  100 kOhm run at tt_27C_1v80 stopped with a time reversal in the Icarus
  shim at 549.5 us, so read_error_typical could not be measured.
- ``.options bypass=1``, which skips the evaluation of devices whose
  voltages have not moved, made the runs about a quarter faster, but the
  10 kOhm reading at ff_70C_1v98 moved from code 263 to 264, so the figures
  would depend on the option. It gave the dac bench no gain (3.7 min
  against 3.0 min at tt_27C_1v80).

The overrun stands, written down in the README with what costs the time.

1.23 Reference-side hold smaller than the top plate
---------------------------------------------------

The cdac's reference side held one 32 um x 32 um MIM against the top
plate's 1,025 units of 1 um x 1 um. The kit widens each side of a MIM by
sw_cap_mim_dw, so the small units give more capacitance per area, and the
hold was 10 % to 34 % smaller than the top plate over the corners. The
preamps' turn-on charge and the switch injection then moved the two inputs
unequally, and the model's ADC transient found an offset of -2.81 LSB,
-2.96 LSB and -1.65 LSB at tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98. The
reference side is now 1,025 of the same units behind the same switch, and
both read nodes are on the units' top plates. The same transient gives
-0.62 LSB, +0.04 LSB and -0.81 LSB.

1.24 DAC current not settled at the 16-cycle floor
--------------------------------------------------

A switching bench (bias, drive and extracted array) found the output
current 0.064 % to 0.083 % above its settled value 16 us after a SELREF
change on range 8, against the project's limit of 0.05 %. The gate lines put
about 1.4 pC on VB, which rose 52 mV to 71 mV, and the single 2 uA leg of
the VB generator brought it back with a time constant of about 6 us. The
replica cells share VB, so the replica loop pulled VC down during the kick
and left it about 0.13 mV low when VB returned, to recover with the loop's
own time constant of about 15 us. The VB generator is now four copies of
the leg, which keep VB where it was and cut its time constant to 1.3 us to
1.8 us. The worst error is now 0.029 %. Two other ways were tried and
dropped: one wider diode moved VB by 38 mV to 62 mV at ff_70C_1v98, which
shifts the cascode headroom and leakage that the budgets rest on. The extra
6 uA raise the channel's power from 66.9 uW to 77.8 uW at tt_27C_1v80.

1.25 Ringing in the current probes of the switching bench
---------------------------------------------------------

The first switching deck showed 60 nA to 160 nA on the unselected output
and errors of tenths of a percent that changed with the step cap, while VB
and VC agreed to five digits. The trapezoidal rule left a ringing error on
the capacitor currents after each edge. The deck uses Gear integration,
after which the current read by each zero-volt source equals V/R on its
pin, and the post script refuses a record whose settled window still moves.

1.26 Sequencing slips passed the logic bench
--------------------------------------------

The logic bench compared the control outputs only at chosen edges, and no
case changed an input while a conversion ran. Copies of the RTL with the
groups switched on again during the trials, with SELREF following its pin
through the conversion, or with one more warm-up cycle before the first
LATCH each gave no failure. The bench now holds a reference sequence of
every output and compares it after every clock edge, and its cases change
sel_ref, range_in, settle and force_range in each phase of a conversion.
The RTL needed no change.

1.27 Clock tree root over a fanout limit of 10
----------------------------------------------

The kit's Liberty sets no fanout limit, so the flow bench's fanout count
needs one from the SDC. With 10, the clock tree root that the stock tree
builder places (16 clkbuf_16 loads) was the one violator at both corners,
while its slew and capacitance stayed within the kit's limits. The limit is
16, with the reason in the SDC.

1.28 Calibrated error searched coarser than a code
--------------------------------------------------

The model searched the calibrated error at 300 resistances 2.3 % apart,
wider than one code on the upper ranges, and a sweep of 30,000 points found
up to 0.13 % more (ff_70C_1v98, +12 mV). The search now takes both sides of
every code edge of every range at which the code holds, and each offset
sign draws its noise from its own generator.

1.29 Model sampled a pin that had not settled
---------------------------------------------

The model took the DC solution of each pin as its sampled voltage. On range
0 the transistor pin at 9 MOhm still lay 0.046 % (tt_27C_1v80) to 0.095 %
(ss_0C_1v62) short of it when SAMPLE fell, with a time constant of 68 us to
75 us (7.5 pF to 8.4 pF on the pin, most of it the tracking cdac), so the
project's pin agreement row passed at ss_0C_1v62 with 0.0959 % against
0.1 %. The model bench now measures the capacitance of the DAC outputs and
of the tracking front end with one AC point each, and the model samples
V_dc - (V_dc - V_start) x exp(-T / tau) at the end of the settling window.
The pin agreement at ss_0C_1v62 is 0.0148 %. The first version treated a
pin clamped at VDD like any other pin, with the DAC's zero conductance above
the sweep, and sampled 9 MOhm on range 8 at 0.79 V, a code that would hold
range 8. A pin whose settled voltage is VDD is now held at VDD, and the
conductance is taken inside the sweep only.

1.30 Time reversal at a 0.3 us step cap
---------------------------------------

With START given once per conversion, a step cap of 0.3 us in place of
0.1 us stopped the 10 kOhm run at tt_27C_1v80 with a time reversal in the
Icarus shim as SAMPLE fell. ngspice runs the logic forward to every
converged step before it judges the step's error, so a step rejected across
an output change of the logic backs up more than the shim's 100 ns time unit.
circuits/fuksa_ctrl.spice now drives delayed copies of TRACK, SAMPLE and
START into bridges that drive nothing, which puts an analog breakpoint less
than 100 ns ahead of every output change. No run since has reported a
reversal at the 0.3 us cap.

1.31 Gmin stepping in the dac bench
-----------------------------------

Every OUTR point of the dac bench from range 2 up needs dynamic gmin
stepping, which keeps a dac run at 2 to 3.3 minutes against the goal of
1.5. No node is without an operating point. The stepping comes from KLU with
the extracted capacitance from the unselected GR lines to the M1 mid nodes,
and a copy of the array without those 236 capacitors needs none. Shunts on
the drive's NAND nodes and on the GR lines, rshunt, gmin, itl2 and pivrel
did not remove it, and Sparse 1.3 needs no stepping but is slower. Putting
the array bench's 100 MOhm across the IBIAS source, as the other benches
have it, brought the same stepping to the array bench at ff_70C_1v98.

The cause lay in the sweep, not in a node. In HSPICE compatibility mode,
which the kit's start-up file and signoff set, ngspice solves each DC sweep
point from the junction guess, and for most settings of the array that
guess does not converge without gmin stepping. A deck with an event-driven
device starts each point from the one before. benches/dac.sp and
benches/model_dac.sp now carry an adc_bridge that watches VDD and drives
nothing, and the sweeps run without stepping.

1.32 A node named gnd inside the bottom-plate switch
----------------------------------------------------

When the bottom-plate switch of the cdac became a hand-written cell
(circuits/fuksa_cdac_switch.spice), its pull-down gate node was named
``gnd``. ngspice takes ``gnd`` as the global ground in any subcircuit, so
the NOR output was shorted to ground and no bottom plate of a zero bit was
pulled to VSS: those plates floated during the trials, TOP rose with every
trial, and every channel conversion read code 0 (channel bench at
tt_27C_1v80, run outside CI with `signoff sim signoff/fuksa.toml channel
--corner tt_27C_1v80`). The node is now ``low``, and
tests/test_netlist_names.py fails on any circuit that names a node
``gnd``.

1.33 An open pin pulled VC through the force bus
------------------------------------------------

With a pin open on range 8, the force bus rises until the clamp takes the
DAC current, and the selected M1 devices leave saturation and pull VC. The
first clamp, an lvt PMOS of 4 um x 1 um with its gate at VB, held the bus
at 1.68 V at tt_27C_1v80, and the current into a 10 kOhm pin selected next
was 9.2 % high 16 us after the change (switching bench with the cdac as its
capacitance, run outside CI with `signoff sim signoff/fuksa.toml switching
--corner tt_27C_1v80`). Three clamps were tried on copies of that run and of
the mux bench:

- 40 um x 0.35 um, gate at VB, well at VDD: the bus held 1.26 V and the
  error at 16 us was 0.037 % at tt, but at ss_0C_1v62, where VB is 0.49 V,
  the clamp leaked 302 nA at 0.9 V and took 36 % of the current at a 1.0 V
  pin.
- 40 um x 0.35 um, gate at VB, well at the bus: 0.021 % at tt, but at
  ss_0C_1v62 it took more than the DAC gives at a 1.0 V pin, and it leaked
  1.6 nA at ff_70C_1v98.
- 40 um x 0.5 um, gate at VCM: the mux rows held, but the bus rose to 1.43 V
  at tt and the error at 16 us was 0.33 %.

No clamp gated from the existing biases separates the 1.05 V of a working
bus from the level at which M1 leaves saturation at both supply ends. The
cure is in the logic: the conversion after an over-range reading settles
for at least 128 cycles (section 5 of the README), and the switching bench
reads the current 128 us after the open pin, 0.0015 % at tt_27C_1v80. The
first clamp stayed at first, since it kept the bus short of VDD and passed
the mux rows; section 1.35 tells why it was removed.


1.34 An antenna diode that OpenSTA could not find
-------------------------------------------------

With the address and the pin ranges, routing inserted one antenna diode
(sky130_fd_sc_hd__diode_2 on range_in[2]). The flow's 6_final.v leaves out
physical-only cells, the diode among them, while 6_final.spef keeps its
pin, so OpenSTA warned that instance ANTENNA_1 was not found and the flow
bench, which fails on any OpenSTA warning, stopped (`signoff sim
signoff/fuksa.toml flow`, outside CI). The flow bench now writes its own
netlist from 6_final.odb, leaving out only the fill and tap cells, which
have no signal pin and which the Liberty does not hold, so the diode's load
is timed.

1.35 The force bus clamp loaded range 0 at the slow corner
----------------------------------------------------------

The clamp kept from section 1.33, an lvt PMOS of 4 um x 1 um from the force
bus to VSS with its gate at VB, held the mux rows, whose leakage is taken
at 0.9 V. The input bench sweeps the selected pin to 1.0 V, and at
ss_0C_1v62, where VB is 0.49 V, the clamp drew 4.4 nA at 1.0 V and 0.13 nA
at 0.9 V through the force switch: 4.4 % of the range 0 current at the top
of the ADC range. input_load read 4.414 nA against its 1 nA, and the
model's calibrated error at ss_0C_1v62 rose to 1.93 % (a CI run of commit
ee0111d under `taskset -c 2-7`, whose log is not kept). A clamp that
turns on with VB, which falls at the slow corner, is nearest on there, not
at the fast corner where leakage is usually worst. The clamp is removed: an open pin now lets
the bus rise to VDD (1.62 V to 1.93 V), and the current 128 us after the
open pin is 0.0021 % to 0.0037 % of its settled value over the corners,
under switch_settling's 0.05 %, and the input load at ss_0C_1v62 is
0.00027 nA (`signoff sim signoff/fuksa.toml input mux switching` outside CI,
and the CI run of commit e74efdc).
