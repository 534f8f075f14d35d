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

* controls in the tracking state, through a 1 kOhm source resistance
Vsel   sel_s    0      0
Vtrack track_s  0      {vdd}
Vsmp   sample_s 0      {vdd}
Vpre   preen_s  0      {vdd}
Vhigh  high_s   0      {vdd}
Vlow   low      0      0
Rsel   sel_s    sel    1k
Rtrack track_s  track  1k
Rsmp   sample_s sample 1k
Rpre   preen_s  preen  1k
Rhigh  high_s   high   1k

* ADC front end as in the analog top, with its wire loads. The 0 V sources
* carry the current into the front end for its admittance.
Vpsen  sensor   sensor_in  0
Vpref  refres   refres_in  0
Xbias ibias vc vb vcm vnb vdd 0 fuksa_bias
Xmux sensor_in refres_in adcin sel track vdd 0 fuksa_mux
Xcdac adcin top refside vref vcm track sample
+ low low low low low low low low low high vdd 0 fuksa_cdac
Xcomp refside top vnb preen low comp vdd 0 fuksa_comparator
Cw_sensor sensor 0 100f
Cw_refres refres 0 100f
Cw_adcin  adcin  0 50f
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
