FUKSA comparator trip points on a rising and a falling ramp
* ============================================================================
* comparator.sp           Comparator offset, hysteresis and decision time
* ============================================================================
.include build/netlist/kit_cells.spice

.param span  = 8m
.param fine  = 4m
.param tramp = 80u
.param tfast = 2u
.param tbeg  = 3u
.param tfine = {tramp*fine/span}

* Gear with tight tolerances is used because the latch decides in about
* 0.3 ns. Default trapezoidal steps of 0.5 ns across the LATCH edge gave trip
* points set by the integrator, several mV apart from cycle to cycle.
.options method=gear reltol=1e-4 trtol=1

* supply
VDD vdd 0 {vdd}

* tail bias diode
IB  vdd vnb 2u
RB  vdd vnb 100Meg
XMB vnb vnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* input difference from -span up to +span and back, 0.2 mV per LATCH period
* within +-fine and 2 mV per period outside
* The search spends its LATCH periods where the offsets lie. tfast is a
* whole number of periods, so each LATCH edge inside +-fine sees the same
* difference as on a ramp of 0.2 mV per period over the whole span.
VCM  cm 0 {vdd/2}
VRP  rp cm PWL(0 {-span/2} {tbeg} {-span/2} {tbeg+tfast} {-fine/2}
+ {tbeg+tfast+tfine} {fine/2} {tbeg+2*tfast+tfine} {span/2}
+ {tbeg+3*tfast+tfine} {fine/2} {tbeg+3*tfast+2*tfine} {-fine/2}
+ {tbeg+4*tfast+2*tfine} {-span/2})
VRN  rn cm PWL(0 {span/2} {tbeg} {span/2} {tbeg+tfast} {fine/2}
+ {tbeg+tfast+tfine} {-fine/2} {tbeg+2*tfast+tfine} {-span/2}
+ {tbeg+3*tfast+tfine} {-fine/2} {tbeg+3*tfast+2*tfine} {fine/2}
+ {tbeg+4*tfast+2*tfine} {span/2})
RP   rp inp 10k
RN   rn inn 10k
CP   inp 0 2p
CN   inn 0 2p

* controls through kit buffers, first LATCH edge 2 us after PREEN
VEN   en0 0 PULSE(0 {vdd} 0.2u 2n 2n 1 2)
REN   en0 en1 200
XBEN  en1 0 0 vdd vdd preen sky130_fd_sc_hd__buf_2
VCK   ck0 0 PULSE(0 {vdd} 2.2u 2n 2n 498n 1u)
RCK   ck0 ck1 200
XBCK  ck1 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2

* device under test
XDUT inp inn vnb preen latch comp vdd 0 fuksa_comparator
CL   comp 0 10f

.tran 10n {tbeg+4*tfast+2*tfine+1u}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(latch) v(comp) v(rp) v(rn)
run
wrdata comparator.txt v(latch) v(comp) v(rp) v(rn)
.endc
.end
