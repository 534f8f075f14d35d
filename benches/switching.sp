FUKSA switching bench: DAC current after a range step, a SELREF change and an open pin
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
* Range 0 on pin 5 until 5 us, range 8 from then on, the reference from
* 105 us, pin 5 again from 205 us, the open pin 4 from 305 us and pin 5 again
* from 405 us to the end at 585 us, which leaves the logic's 128-cycle
* recovery floor after an over-range reading and 20 us to show the settled
* current. Each step has a 5 ns edge and enters through 1 kOhm and a kit
* buffer, as the logic's outputs do. PIN stays at 5 while SELREF is high,
* which senses nothing.
Venl  enl_s 0 {vdd}
Venh  enh_s 0 PWL(0 0 5u 0 5.005u {vdd})
Vsel  sel_s 0 PWL(0 0 105u 0 105.005u {vdd} 205u {vdd} 205.005u 0)
Vpin0 pin0_s 0 PWL(0 {vdd} 305u {vdd} 305.005u 0 405u 0 405.005u {vdd})
Vhigh high_s 0 {vdd}
Vlow  low    0 0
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
Rpin0 pin0_s pin0 1k
Rhigh high_s high 1k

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
Xbuf_pin0 pin0 vss vss vdd vdd pin0_b sky130_fd_sc_hd__buf_2
Xbuf_high high vss vss vdd vdd high_b sky130_fd_sc_hd__buf_2
Xbuf_low  low  vss vss vdd vdd low_b  sky130_fd_sc_hd__buf_2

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
* Mux, pins and ADC input
* ----------------------------------------------------------------------------
* The zero-volt sources only read the DAC current. Pin 5 holds the channel
* bench's 10 kOhm and 3 pF, pin 4 is open with its wire alone, and every other
* pin holds a 100 kOhm sensor with 3 pF. The top level's wire loads are kept.
Vms     outs_dac  force  0
Vmr     outr_dac  outr   0
Xmux sensor0 sensor1 sensor2 sensor3 sensor4 sensor5 sensor6 sensor7 sensor8 sensor9 sensor10 sensor11
+ sensor12 sensor13 sensor14 sensor15 sensor16 sensor17 sensor18 sensor19 sensor20 sensor21 sensor22 sensor23
+ outr force adcin sel_b pin0_b low_b high_b low_b low_b high_b vdd vss fuksa_mux
Cw_f    force     vss    200f
Cw_a    adcin     vss    200f
Rsensor sensor5   vss    {rsensor}
Csensor sensor5   vss    3p
Rs0     sensor0   vss    100k
Cs0     sensor0   vss    3p
Rs1     sensor1   vss    100k
Cs1     sensor1   vss    3p
Rs2     sensor2   vss    100k
Cs2     sensor2   vss    3p
Rs3     sensor3   vss    100k
Cs3     sensor3   vss    3p
Rs6     sensor6   vss    100k
Cs6     sensor6   vss    3p
Rs7     sensor7   vss    100k
Cs7     sensor7   vss    3p
Rs8     sensor8   vss    100k
Cs8     sensor8   vss    3p
Rs9     sensor9   vss    100k
Cs9     sensor9   vss    3p
Rs10    sensor10  vss    100k
Cs10    sensor10  vss    3p
Rs11    sensor11  vss    100k
Cs11    sensor11  vss    3p
Rs12    sensor12  vss    100k
Cs12    sensor12  vss    3p
Rs13    sensor13  vss    100k
Cs13    sensor13  vss    3p
Rs14    sensor14  vss    100k
Cs14    sensor14  vss    3p
Rs15    sensor15  vss    100k
Cs15    sensor15  vss    3p
Rs16    sensor16  vss    100k
Cs16    sensor16  vss    3p
Rs17    sensor17  vss    100k
Cs17    sensor17  vss    3p
Rs18    sensor18  vss    100k
Cs18    sensor18  vss    3p
Rs19    sensor19  vss    100k
Cs19    sensor19  vss    3p
Rs20    sensor20  vss    100k
Cs20    sensor20  vss    3p
Rs21    sensor21  vss    100k
Cs21    sensor21  vss    3p
Rs22    sensor22  vss    100k
Cs22    sensor22  vss    3p
Rs23    sensor23  vss    100k
Cs23    sensor23  vss    3p
Cw_s0   sensor0   vss    100f
Cw_s1   sensor1   vss    100f
Cw_s2   sensor2   vss    100f
Cw_s3   sensor3   vss    100f
Cw_s4   sensor4   vss    100f
Cw_s5   sensor5   vss    100f
Cw_s6   sensor6   vss    100f
Cw_s7   sensor7   vss    100f
Cw_s8   sensor8   vss    100f
Cw_s9   sensor9   vss    100f
Cw_s10  sensor10  vss    100f
Cw_s11  sensor11  vss    100f
Cw_s12  sensor12  vss    100f
Cw_s13  sensor13  vss    100f
Cw_s14  sensor14  vss    100f
Cw_s15  sensor15  vss    100f
Cw_s16  sensor16  vss    100f
Cw_s17  sensor17  vss    100f
Cw_s18  sensor18  vss    100f
Cw_s19  sensor19  vss    100f
Cw_s20  sensor20  vss    100f
Cw_s21  sensor21  vss    100f
Cw_s22  sensor22  vss    100f
Cw_s23  sensor23  vss    100f
Rref    outr      vss    35k
Cref    outr      vss    3p
Cw_r    outr      vss    100f

* The tracking cdac on ADCIN as its capacitance. The pins bench reads
* 2.4 pF more on the pin while tracking than idle at ss_0C_1v62, which is
* the cdac behind its track switches with ADCIN's own wire. The DAC current
* recovers through VB and VC, not through ADCIN, and the cdac's 2,048 units
* and 1,027 switches cost a channel run's time for the same figures.
Cadcin  adcin     vss    2.4p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save i(vms) i(vmr) v(sensor5) v(outr) v(force) v(vb) v(vc) v(en8_b) v(sel_b) v(pin0_b)
* A 1 us step cap reads the same errors as 0.5 us within 0.0003 % at
* tt_27C_1v80 and ss_0C_1v62, in two thirds of the steps.
tran 0.5u 585u 0 1u
let steps = length(time)
echo accepted_steps = $&steps
wrdata switching.txt i(vms) i(vmr) v(sensor5) v(outr) v(force) v(vb) v(vc) v(en8_b) v(sel_b)
+ v(pin0_b)
.endc
.end
