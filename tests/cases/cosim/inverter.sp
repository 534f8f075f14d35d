FUKSA path test: an inverter in d_cosim
* ============================================================================
* inverter.sp             Inverter in d_cosim from a capitalised checkout
* ============================================================================
Vin  in  0 PULSE(0 1 1u 10n 10n 2u 4u)
Rout out 0 1meg

ain  [in]    [d_in]  bridge_in
ainv [d_in]  [d_out] inverter_core
aout [d_out] [out]   bridge_out

.model inverter_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/Inverter.vvp"]
.model bridge_in     adc_bridge in_low=0.4 in_high=0.6 rise_delay=1n fall_delay=1n
.model bridge_out    dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n

.control
set wr_singlescale
set wr_vecnames
tran 10n 8u
wrdata inverter.txt v(in) v(out)
.endc
.end
