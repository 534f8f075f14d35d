FUKSA switching bench: DAC current after a range step and a SELREF change
* ============================================================================
* switching.sp            DAC current recovery after switching
* ============================================================================

.include build/netlist/kit_cells.spice

* Gear integration, because the trapezoidal rule leaves a ringing error on
* the capacitor currents after each edge that never dies out, and it lands in
* the zero-volt sources that read the DAC current (tenths of a percent).
* reltol=1e-4, because the default moved the error at 16 us by 0.005 %.
* KLU for the 256 cells of the extracted array. No .noise runs here.
.options method=gear reltol=1e-4
.options klu

.param rsensor = 10k

* supplies and bench current
Vdd   vdd 0 {vdd}
Vss   vss 0 0
Ibias vdd ibias 1u
Rbias vdd ibias 100meg

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Range 0 on the sensor until 5 us, range 8 from then on, the reference from
* 105 us and the sensor again from 205 us. Each step has a 5 ns edge and
* enters through 1 kOhm and a kit buffer, as the logic's outputs do.
Venl  enl_s 0 {vdd}
Venh  enh_s 0 PWL(0 0 5u 0 5.005u {vdd})
Vsel  sel_s 0 PWL(0 0 105u 0 105.005u {vdd} 205u {vdd} 205.005u 0)
Ren0  enl_s en0 1k
Ren1  enh_s en1 1k
Ren2  enh_s en2 1k
Ren3  enh_s en3 1k
Ren4  enh_s en4 1k
Ren5  enh_s en5 1k
Ren6  enh_s en6 1k
Ren7  enh_s en7 1k
Ren8  enh_s en8 1k
Rsel  sel_s sel 1k

Xbuf_en0 en0 vss vss vdd vdd en0_b sky130_fd_sc_hd__buf_2
Xbuf_en1 en1 vss vss vdd vdd en1_b sky130_fd_sc_hd__buf_2
Xbuf_en2 en2 vss vss vdd vdd en2_b sky130_fd_sc_hd__buf_2
Xbuf_en3 en3 vss vss vdd vdd en3_b sky130_fd_sc_hd__buf_2
Xbuf_en4 en4 vss vss vdd vdd en4_b sky130_fd_sc_hd__buf_2
Xbuf_en5 en5 vss vss vdd vdd en5_b sky130_fd_sc_hd__buf_2
Xbuf_en6 en6 vss vss vdd vdd en6_b sky130_fd_sc_hd__buf_2
Xbuf_en7 en7 vss vss vdd vdd en7_b sky130_fd_sc_hd__buf_2
Xbuf_en8 en8 vss vss vdd vdd en8_b sky130_fd_sc_hd__buf_2
Xbuf_sel sel vss vss vdd vdd sel_b sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Bias, drive and array
* ----------------------------------------------------------------------------
Xbias ibias vc vb vcm vnb vdd vss fuksa_bias
Xdrive en0_b en1_b en2_b en3_b en4_b en5_b en6_b en7_b en8_b sel_b vb
+ gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8
+ gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 gr8
+ gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 vdd vss fuksa_dac_drive
Xdac outs_dac outr_dac vc
+ gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8
+ gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 gr8
+ gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 vdd vss fuksa_dac_array

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
* Pin and sensor capacitance of the channel bench and the top level's wire
* load on each pin. The zero-volt sources only read the DAC current.
Vms     outs_dac  outs  0
Vmr     outr_dac  outr  0
Rsensor outs      vss   {rsensor}
Csensor outs      vss   3p
Cw_s    outs      vss   100f
Rref    outr      vss   35k
Cref    outr      vss   3p
Cw_r    outr      vss   100f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save i(vms) i(vmr) v(outs) v(outr) v(vb) v(vc) v(en8_b) v(sel_b)
tran 0.5u 305u 0 0.5u
let steps = length(time)
echo accepted_steps = $&steps
wrdata switching.txt i(vms) i(vmr) v(outs) v(outr) v(vb) v(vc) v(en8_b) v(sel_b)
.endc
.end
