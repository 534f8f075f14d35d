* FUKSA comparator offset and decision time
* ============================================================================
* comparator.sp           Comparator trip point on a slow input ramp
* ============================================================================
.include build/netlist/kit_cells.spice

.param span  = 30m
.param tramp = 300u
.param tbeg  = 3u

* supply
VDD vdd 0 {vdd}

* tail bias diode
IB  vdd vnb 2u
RB  vdd vnb 100Meg
XMB vnb vnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* input ramp around VDD/2, rising by 0.1 mV per LATCH period
VCM  cm 0 {vdd/2}
VRP  cm rp PWL(0 {span/2} {tbeg} {span/2} {tbeg+tramp} {-span/2})
VRN  rn cm PWL(0 {span/2} {tbeg} {span/2} {tbeg+tramp} {-span/2})
RP   rp inp 10k
RN   rn inn 10k
CP   inp 0 2p
CN   inn 0 2p

* controls through kit buffers
VEN   en0 0 PULSE(0 {vdd} 0.2u 2n 2n 1 2)
REN   en0 en1 200
XBEN  en1 0 0 vdd vdd preen sky130_fd_sc_hd__buf_2
VCK   ck0 0 PULSE(0 {vdd} {tbeg-0.5u} 2n 2n 498n 1u)
RCK   ck0 ck1 200
XBCK  ck1 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2

* device under test
XDUT inp inn vnb preen latch comp vdd 0 fuksa_comparator
CL   comp 0 10f

.tran 2n {tbeg+tramp+1u}
.meas tran tflip WHEN v(comp)={vdd/2} RISE=1 FROM=4u
.meas tran tedge WHEN v(latch)={vdd/2} RISE=LAST TO=tflip
.meas tran vtrip FIND v(inp,inn) AT=tedge

.control
save v(inp) v(inn) v(latch) v(comp)
run
let offset = vtrip*1000
let decide = (tflip-tedge)*1e9
echo "offset_mv = $&offset"
echo "decide_ns = $&decide"
.endc
.end
