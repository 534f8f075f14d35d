FUKSA model bench: level currents and leakage against the pin voltage
* ============================================================================
* model_dac.sp            DAC levels against the pin voltage for the model
* ============================================================================

* KLU solves each sweep point about four times faster than the default
* solver on the 256 cells. No .noise runs here, which KLU would break.
.options klu

* supplies and bench current
Vdd   vdd 0 {vdd}
Vss   vss 0 0
Ibias vdd ibias 1u
Rbias vdd ibias 100meg

* controls, through a 1 kOhm source resistance
Ven0 en0_s 0 0
Ven1 en1_s 0 0
Ven2 en2_s 0 0
Ven3 en3_s 0 0
Ven4 en4_s 0 0
Ven5 en5_s 0 0
Ven6 en6_s 0 0
Ven7 en7_s 0 0
Ven8 en8_s 0 0
Vsel sel_s 0 0
Ren0 en0_s en0 1k
Ren1 en1_s en1 1k
Ren2 en2_s en2 1k
Ren3 en3_s en3 1k
Ren4 en4_s en4 1k
Ren5 en5_s en5 1k
Ren6 en6_s en6 1k
Ren7 en7_s en7 1k
Ren8 en8_s en8 1k
Rsel sel_s sel 1k

* pins held by the sweep sources, the unselected one at 0 V
Vouts outs 0 0 ac 0
Voutr outr 0 0 ac 0

* warm start of the sweeps
* In HSPICE compatibility mode ngspice solves every DC sweep point from the
* junction guess, which fails for most settings of the array and costs
* dynamic gmin stepping at each point. With an event-driven device in the
* deck each point starts from the one before, so a bridge watches VDD.
aprobe [vdd] [vdd_seen] probe_bridge
.model probe_bridge adc_bridge in_low={vdd*0.4} in_high={vdd*0.6}

* device under test
Xbias ibias vc vb vcm vnb vdd vss fuksa_bias
Xdrive en0 en1 en2 en3 en4 en5 en6 en7 en8 sel vb
+ gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8
+ gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 gr8
+ gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 vdd vss fuksa_dac_drive
Xdac outs outr vc
+ gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8
+ gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 gr8
+ gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 vdd vss fuksa_dac_array

* The currents are smooth in the pin voltage, and the model interpolates
* between the points. OUTS steps 0.1 V from 0 V. OUTR feeds only the
* reference readings, which lie between 0.24 V and 0.95 V, so OUTR steps
* 0.2 V from 0.2 V.
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save i(vouts) i(voutr) v(vdd)
op
let high = v(vdd)
set vhigh = "$&high"

* every group to the dump cascode
dc vouts 0 1.0 0.1
wrdata model_off_outs.txt i(vouts)
dc voutr 0.2 1.0 0.2
wrdata model_off_outr.txt i(voutr)

* each output, range 0 alone and then one more group at a time
foreach output 0 1
  if $output = 1
    alter vsel dc = $vhigh
  end
  foreach k 1 2 3 4 5 6 7 8
    alter ven$k dc = 0
  end
  alter ven0 dc = $vhigh
  foreach k 0 1 2 3 4 5 6 7 8
    if $k > 0
      alter ven$k dc = $vhigh
    end
    if $output = 0
      dc vouts 0 1.0 0.1
      wrdata model_outs_{$k}.txt i(vouts)
    else
      dc voutr 0.2 1.0 0.2
      wrdata model_outr_{$k}.txt i(voutr)
    end
  end
end

* Admittance into each output on range 0 at 0.9 V and 1 kHz, the range whose
* window is longest against its time constant. A cell switched to the
* output adds its switch's channel, about 1.4 fF, so range 5 (the last whose
* window is under 10 time constants) sees 0.04 pF more than range 0.
foreach k 1 2 3 4 5 6 7 8
  alter ven$k dc = 0
end
alter voutr dc = 0.9
alter voutr acmag = 1
ac lin 1 1k 1k
let re = real(-i(voutr))
let im = imag(-i(voutr))
wrdata model_admittance_outr.txt re im

alter voutr dc = 0
alter voutr acmag = 0
alter vsel dc = 0
alter vouts dc = 0.9
alter vouts acmag = 1
ac lin 1 1k 1k
let re = real(-i(vouts))
let im = imag(-i(vouts))
wrdata model_admittance_outs.txt re im
.endc
.end
