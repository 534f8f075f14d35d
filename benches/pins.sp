FUKSA pin bench: pin capacitance and bias pin voltages
* ============================================================================
* pins.sp                 Small-signal loads of the channel's pins
* ============================================================================

.include build/netlist/kit_cells.spice
.include circuits/fuksa_analog.spice

* KLU for the operating point over 256 cells (no .noise runs here)
.options klu

* supplies, reference and bench current
Vdd     VDD     0       {vdd}
Vvref   vref_s  0       {vref}
Rvref   vref_s  vref    20
Ibias   VDD     ibias   1u
Ribias  VDD     ibias   100meg

* both pins held at mid-scale, the selected one driven with the AC probe
* The probe runs at 1 kHz, near the pin's settling time constant, where the
* VCM decoupling behind the cdac's top plate is an AC ground.
Vsensor sensor  0       dc 0.5 ac 1
Vrefres refres  0       dc 0.5 ac 0

* the 23 other sensor pins, each with a 100 kOhm sensor and 3 pF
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

* controls through a 1 kOhm source resistance, tracking pin 5 on range 8
Ven     en_s    0       {vdd}
Vsel    sel_s   0       0
Vpin0   pin0_s  0       {vdd}
Vpin1   pin1_s  0       0
Vpin2   pin2_s  0       {vdd}
Vpin3   pin3_s  0       0
Vpin4   pin4_s  0       0
Vtrack  track_s 0       {vdd}
Vlow    low     0       0
Vbit9   bit9_s  0       {vdd}
Ren     en_s    en      1k
Rsel    sel_s   sel     1k
Rpin0   pin0_s  pin0    1k
Rpin1   pin1_s  pin1    1k
Rpin2   pin2_s  pin2    1k
Rpin3   pin3_s  pin3    1k
Rpin4   pin4_s  pin4    1k
Rtrack  track_s track   1k
Rbit9   bit9_s  bit9    1k

Xchannel sensor0 sensor1 sensor2 sensor3 sensor4 sensor sensor6 sensor7 sensor8 sensor9 sensor10 sensor11
+ sensor12 sensor13 sensor14 sensor15 sensor16 sensor17 sensor18 sensor19 sensor20 sensor21 sensor22 sensor23
+ refres vref ibias
+ en en en en en en en en en sel pin0 pin1 pin2 pin3 pin4 track track
+ low low low low low low low low low bit9 low low comp VDD 0 fuksa_analog

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* bias pins
op
let high = v(vdd)
set vhigh = "$&high"
wrdata pins_bias.txt v(ibias)

* SENSOR while tracking
ac lin 1 1k 1k
let re = real(i(vsensor))
let im = imag(i(vsensor))
wrdata pins_sensor_track.txt re im

* REFRES while tracking, address 63
alter vsel dc = $vhigh
alter vpin1 dc = $vhigh
alter vpin3 dc = $vhigh
alter vpin4 dc = $vhigh
alter vsensor acmag = 0
alter vrefres acmag = 1
ac lin 1 1k 1k
let re = real(i(vrefres))
let im = imag(i(vrefres))
wrdata pins_refres_track.txt re im

* SENSOR while idle, every group and sense switch off, pin 5 still forced
alter vsel dc = 0
alter vpin1 dc = 0
alter vpin3 dc = 0
alter vpin4 dc = 0
alter ven dc = 0
alter vtrack dc = 0
alter vrefres acmag = 0
alter vsensor acmag = 1
ac lin 1 1k 1k
let re = real(i(vsensor))
let im = imag(i(vsensor))
wrdata pins_sensor_idle.txt re im
.endc
.end
