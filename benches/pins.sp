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

* controls through a 1 kOhm source resistance, tracking on range 8
Ven     en_s    0       {vdd}
Vsel    sel_s   0       0
Vtrack  track_s 0       {vdd}
Vlow    low     0       0
Vbit9   bit9_s  0       {vdd}
Ren     en_s    en      1k
Rsel    sel_s   sel     1k
Rtrack  track_s track   1k
Rbit9   bit9_s  bit9    1k

Xchannel sensor refres vref ibias
+ en en en en en en en en en sel track track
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

* REFRES while tracking
alter vsel dc = $vhigh
alter vsensor acmag = 0
alter vrefres acmag = 1
ac lin 1 1k 1k
let re = real(i(vrefres))
let im = imag(i(vrefres))
wrdata pins_refres_track.txt re im

* SENSOR while idle, every group and switch off
alter vsel dc = 0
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
