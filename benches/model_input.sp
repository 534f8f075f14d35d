FUKSA model bench: ADC input load while tracking, and noise estimates
* ============================================================================
* model_input.sp          Tracking load of the ADC input and its noise
* ============================================================================
.include build/netlist/kit_cells.spice

* No KLU in this deck, which breaks .noise.

* supplies, reference and bench current
Vdd    vdd    0      {vdd}
Vvref  vref_s 0      {vref}
Rvref  vref_s vref   20
Ibias  vdd    ibias  1u
Ribias vdd    ibias  100meg

* pins, each behind its source resistance with 3 pF of pin capacitance
Vsen   sensor_s 0      0 ac 1
Rsen   sensor_s sensor 10k
Csen   sensor   0      3p
Vref   refres_s 0      0 ac 0
Rref   refres_s refres 35k
Cref   refres   0      3p

* the 23 other sensor pins, each with a 100 kOhm sensor and 3 pF
Rs0    sensor0  0      100k
Cs0    sensor0  0      3p
Rs1    sensor1  0      100k
Cs1    sensor1  0      3p
Rs2    sensor2  0      100k
Cs2    sensor2  0      3p
Rs3    sensor3  0      100k
Cs3    sensor3  0      3p
Rs4    sensor4  0      100k
Cs4    sensor4  0      3p
Rs6    sensor6  0      100k
Cs6    sensor6  0      3p
Rs7    sensor7  0      100k
Cs7    sensor7  0      3p
Rs8    sensor8  0      100k
Cs8    sensor8  0      3p
Rs9    sensor9  0      100k
Cs9    sensor9  0      3p
Rs10   sensor10 0      100k
Cs10   sensor10 0      3p
Rs11   sensor11 0      100k
Cs11   sensor11 0      3p
Rs12   sensor12 0      100k
Cs12   sensor12 0      3p
Rs13   sensor13 0      100k
Cs13   sensor13 0      3p
Rs14   sensor14 0      100k
Cs14   sensor14 0      3p
Rs15   sensor15 0      100k
Cs15   sensor15 0      3p
Rs16   sensor16 0      100k
Cs16   sensor16 0      3p
Rs17   sensor17 0      100k
Cs17   sensor17 0      3p
Rs18   sensor18 0      100k
Cs18   sensor18 0      3p
Rs19   sensor19 0      100k
Cs19   sensor19 0      3p
Rs20   sensor20 0      100k
Cs20   sensor20 0      3p
Rs21   sensor21 0      100k
Cs21   sensor21 0      3p
Rs22   sensor22 0      100k
Cs22   sensor22 0      3p
Rs23   sensor23 0      100k
Cs23   sensor23 0      3p

* controls in the tracking state on pin 5, through a 1 kOhm source resistance
Vsel   sel_s    0      0
Vpin0  pin0_s   0      {vdd}
Vpin1  pin1_s   0      0
Vpin2  pin2_s   0      {vdd}
Vpin3  pin3_s   0      0
Vpin4  pin4_s   0      0
Vtrack track_s  0      {vdd}
Vsmp   sample_s 0      {vdd}
Vpre   preen_s  0      {vdd}
Vhigh  high_s   0      {vdd}
Vlow   low      0      0
Rsel   sel_s    sel    1k
Rpin0  pin0_s   pin0   1k
Rpin1  pin1_s   pin1   1k
Rpin2  pin2_s   pin2   1k
Rpin3  pin3_s   pin3   1k
Rpin4  pin4_s   pin4   1k
Rtrack track_s  track  1k
Rsmp   sample_s sample 1k
Rpre   preen_s  preen  1k
Rhigh  high_s   high   1k

* ADC front end as in the analog top, with its wire loads. The 0 V sources
* carry the current into the front end for its admittance.
Vpsen  sensor   sensor_in  0
Vpref  refres   refres_in  0
Xbias ibias vc vb vcm vnb vdd 0 fuksa_bias
Xmux sensor0 sensor1 sensor2 sensor3 sensor4 sensor_in sensor6 sensor7 sensor8 sensor9 sensor10 sensor11
+ sensor12 sensor13 sensor14 sensor15 sensor16 sensor17 sensor18 sensor19 sensor20 sensor21 sensor22 sensor23
+ refres_in force adcin sel pin0 pin1 pin2 pin3 pin4 track vdd 0 fuksa_mux
Xcdac adcin top refside vref vcm track sample
+ low low low low low low low low low high vdd 0 fuksa_cdac
Xcomp refside top vnb preen low comp vdd 0 fuksa_comparator
Cw_sensor sensor 0 100f
Cw_refres refres 0 100f
Cw_s0     sensor0  0 100f
Cw_s1     sensor1  0 100f
Cw_s2     sensor2  0 100f
Cw_s3     sensor3  0 100f
Cw_s4     sensor4  0 100f
Cw_s6     sensor6  0 100f
Cw_s7     sensor7  0 100f
Cw_s8     sensor8  0 100f
Cw_s9     sensor9  0 100f
Cw_s10    sensor10 0 100f
Cw_s11    sensor11 0 100f
Cw_s12    sensor12 0 100f
Cw_s13    sensor13 0 100f
Cw_s14    sensor14 0 100f
Cw_s15    sensor15 0 100f
Cw_s16    sensor16 0 100f
Cw_s17    sensor17 0 100f
Cw_s18    sensor18 0 100f
Cw_s19    sensor19 0 100f
Cw_s20    sensor20 0 100f
Cw_s21    sensor21 0 100f
Cw_s22    sensor22 0 100f
Cw_s23    sensor23 0 100f
Cw_force  force  0 200f
Cw_adcin  adcin  0 200f
Cw_vcm    vcm    0 20f
Cw_vnb    vnb    0 20f

* The charge held at SAMPLE falling, seen as the comparator's input: the
* reference-side hold less the top plate against the bottom plates, each
* plate weighted by its units. It only observes and draws no current.
Bheld held 0 V = v(refside) - v(top) + (512*v(xcdac.bp9) + 256*v(xcdac.bp8)
+ + 128*v(xcdac.bp7) + 64*v(xcdac.bp6) + 32*v(xcdac.bp5) + 16*v(xcdac.bp4)
+ + 8*v(xcdac.bp3) + 4*v(xcdac.bp2) + 2*v(xcdac.bp1) + v(xcdac.bp0)
+ + v(xcdac.bpt)) / 1024

* comparator alone for its input noise, one input moved against VCM
Vcn   cn_in vcm 0 ac 1
Xcn   cn_in vcm vnb preen low cn_out vdd 0 fuksa_comparator

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let high = v(vdd)
set vhigh = "$&high"

* sensor selected, the reference pin loaded as the unselected one
dc vsen 0 1.0 0.1
wrdata model_load_sensor.txt v(sensor) i(vsen) i(vref)

* Admittance into the front end at 0.9 V, near the top of a range where
* the pin settles slowest. At 1 kHz the VCM decoupling holds the top plate,
* as it does over the settling time constant of about 70 us.
alter vsen dc = 0.9
ac lin 1 1k 1k
let re = real(i(vpsen) / v(sensor))
let im = imag(i(vpsen) / v(sensor))
wrdata model_admittance_sensor.txt re im

* The sampled noise is the noise of the held charge in the tracking state.
* ngspice has no periodic noise analysis, so this is an estimate.
alter vsen dc = 0.5
noise v(held) vsen dec 10 1k 100g
setplot noise2
wrdata model_noise_sampling.txt onoise_total

* comparator preamp noise at its second stage, and the gain there
noise v(xcn.p2,xcn.n2) vcn dec 10 1k 100g
setplot noise4
wrdata model_noise_comparator.txt onoise_total
ac dec 10 1k 1meg
wrdata model_gain_comparator.txt vm(xcn.p2,xcn.n2)

* reference selected, the sensor pin loaded as the unselected one
alter vsen dc = 0
alter vsel dc = $vhigh
alter vpin1 dc = $vhigh
alter vpin3 dc = $vhigh
alter vpin4 dc = $vhigh
dc vref 0 1.0 0.1
wrdata model_load_refres.txt v(refres) i(vref) i(vsen)

alter vsen acmag = 0
alter vref dc = 0.9
alter vref acmag = 1
ac lin 1 1k 1k
let re = real(i(vpref) / v(refres))
let im = imag(i(vpref) / v(refres))
wrdata model_admittance_refres.txt re im
.endc
.end
