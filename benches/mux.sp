FUKSA mux bench: force bus voltage, delivered current, leakage and pin start
* ============================================================================
* mux.sp                  Force bus, delivered current and mux leakage
* ============================================================================

.include build/netlist/kit_cells.spice
.include circuits/fuksa_analog.spice

* KLU for the operating points over 256 cells (no .noise runs here)
.options klu

* supplies, reference and bench current
Vdd     VDD      0        {vdd}
Vvref   vref_s   0        {vref}
Rvref   vref_s   vref     20
Ibias   VDD      ibias    1u
Ribias  VDD      ibias    100meg

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
* Pin 5 is swept by Vpin through Rpin, which becomes its 9 MOhm sensor for
* the switching transient. Every other pin holds a 100 kOhm sensor with 3 pF,
* which keeps it near 0 V while unselected.
Vpin    pin_s    0        0
Rpin    pin_s    sensor5  1m
Cpin    sensor5  0        3p
Rs0     sensor0  0        100k
Cs0     sensor0  0        3p
Rs1     sensor1  0        100k
Cs1     sensor1  0        3p
Rs2     sensor2  0        100k
Cs2     sensor2  0        3p
Rs3     sensor3  0        100k
Cs3     sensor3  0        3p
Rs4     sensor4  0        100k
Cs4     sensor4  0        3p
Rs6     sensor6  0        100k
Cs6     sensor6  0        3p
Rs7     sensor7  0        100k
Cs7     sensor7  0        3p
Rs8     sensor8  0        100k
Cs8     sensor8  0        3p
Rs9     sensor9  0        100k
Cs9     sensor9  0        3p
Rs10    sensor10 0        100k
Cs10    sensor10 0        3p
Rs11    sensor11 0        100k
Cs11    sensor11 0        3p
Rs12    sensor12 0        100k
Cs12    sensor12 0        3p
Rs13    sensor13 0        100k
Cs13    sensor13 0        3p
Rs14    sensor14 0        100k
Cs14    sensor14 0        3p
Rs15    sensor15 0        100k
Cs15    sensor15 0        3p
Rs16    sensor16 0        100k
Cs16    sensor16 0        3p
Rs17    sensor17 0        100k
Cs17    sensor17 0        3p
Rs18    sensor18 0        100k
Cs18    sensor18 0        3p
Rs19    sensor19 0        100k
Cs19    sensor19 0        3p
Rs20    sensor20 0        100k
Cs20    sensor20 0        3p
Rs21    sensor21 0        100k
Cs21    sensor21 0        3p
Rs22    sensor22 0        100k
Cs22    sensor22 0        3p
Rs23    sensor23 0        100k
Cs23    sensor23 0        3p
Rref    refres   0        35k
Cref    refres   0        3p

* controls through 1 kOhm, tracking pin 5 on range 8
* PIN0 falls at 1 us in the transient, which selects pin 4.
Vhigh   high_s   0        {vdd}
Vlow    low      0        0
Venh    enh_s    0        {vdd}
Vpin0   pin0_s   0        PULSE({vdd} 0 1u 5n 5n 1 2)
Rhigh   high_s   high     1k
Renh    enh_s    enh      1k
Rpin0   pin0_s   pin0     1k

Xchannel sensor0 sensor1 sensor2 sensor3 sensor4 sensor5 sensor6 sensor7 sensor8 sensor9 sensor10 sensor11
+ sensor12 sensor13 sensor14 sensor15 sensor16 sensor17 sensor18 sensor19 sensor20 sensor21 sensor22 sensor23
+ refres vref ibias high enh enh enh enh enh enh enh enh low pin0 low high low low high high
+ low low low low low low low low low high low low comp VDD 0 fuksa_analog

* ----------------------------------------------------------------------------
* Mux alone for its leakage
* ----------------------------------------------------------------------------
* Pin 5 selected while tracking, the force bus and ADCIN held at 0.9 V, and
* every other pin at 0 V.
Vlbus   lbus     0        0.9
Vladc   ladc     0        0.9
Vlpins  lpins    0        0
Xleak lpins lpins lpins lpins lpins lsensor5 lpins lpins lpins lpins lpins lpins
+ lpins lpins lpins lpins lpins lpins lpins lpins lpins lpins lpins lpins
+ lpins lbus ladc low high low high low low high VDD 0 fuksa_mux

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* leakage and the operating point
op
wrdata mux_leakage.txt i(vlbus) i(vladc)

* pin 5 swept on range 8
dc vpin 0 1.0 0.025
wrdata mux_sweep.txt v(sensor5) v(xchannel.force) i(vpin)

* Range 0 into pin 5's 9 MOhm, then pin 4 selected while tracking
alter rpin = 9meg
alter venh dc = 0
tran 2n 3u 0 20n
wrdata mux_start.txt v(sensor4) v(sensor5) v(xchannel.force) v(pin0)
.endc
.end
