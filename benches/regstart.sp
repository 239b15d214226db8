* Ditlok ring-supply start-up from a supply ramp
* ---------------------------------------------------------------------------
* regstart.sp -- ring supply and VCO start-up from a VDD ramp
* ---------------------------------------------------------------------------

.param vctrl  = 0.8
.param code   = 8
.param tramp  = 2u
.param bit0   = {code - 2*floor(code/2)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit2   = {floor(code/4) - 2*floor(code/8)}
.param bit3   = {floor(code/8)}

* ---- Supply ramp and references ---------------------------------------------

* VDD rises from 0 to the corner's supply in 2 us. EN is tied high through
* its buffer, so it rises with VDD. The references are the bench's.
vdd      vdd      0        pwl(0 0 {tramp} {vdd})
iref     vdd      iref     5u
vcalsrc  vcalsrc  0        0.8
rcal     vcalsrc  vcal     200
ccal     vcal     0        2p

* ---- Bias from the pump -----------------------------------------------------

xidleh   vdd      0 0 vdd vdd idleh sky130_fd_sc_hd__buf_2
vidlel   idlel    0        0
vcpset   cpset    0        0.8
rcpset   cpset    cpout    10k
xcp      idlel idleh idlel idleh iref cpout vtrk vtrk iband ibase vdd 0 ditlok_cp

* ---- Control voltage, code and enable ---------------------------------------

vset     vset     0        {vctrl}
xr1      vset     vctrl    0  sky130_fd_pr__res_high_po_0p69 l=90.4
xc2      vctrl    0        sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 mf=1

xbuf0    0        0 0 vdd vdd b0  sky130_fd_sc_hd__buf_2
xbuf1    0        0 0 vdd vdd b1  sky130_fd_sc_hd__buf_2
xbuf2    0        0 0 vdd vdd b2  sky130_fd_sc_hd__buf_2
xbuf3    vdd      0 0 vdd vdd b3  sky130_fd_sc_hd__buf_2
xbufen   vdd      0 0 vdd vdd en  sky130_fd_sc_hd__buf_2

* ---- Oscillator ---------------------------------------------------------------

xdut     vctrl b0 b1 b2 b3 iband ibase en vcal vreg vreg vir vir clk vdd 0 ditlok_vco

xout     clk      0 0 vdd vdd clk64 sky130_fd_sc_hd__clkbuf_4
cwclk    clk      0        20f

* ---- Settling of VREG and the first cycles ----------------------------------

* The final VREG is its mean over the last 0.5 us. The settling time is the
* last moment that VREG is outside 1% of it, counted from the end of the
* ramp, so a supply that settles during the ramp reads below zero.
* KLU only changes the linear solver.
.option klu

.control
save vdd vreg clk
tran 100p 4u
let tend = 4u
let tramp = 2u
let vfinal = 0
meas tran vfinal avg v(vreg) from=3.5u to=4u
let upper = 1.01 * vfinal
let lower = 0.99 * vfinal
let tup = 0
let tlow = 0
meas tran tup  when v(vreg)=$&upper cross=last
meas tran tlow when v(vreg)=$&lower cross=last
let tlast = max(tup, tlow)
let vpeak = 0
meas tran vpeak max v(vreg)
let half = 0.5 * v(vdd)[length(vdd) - 1]
let above = v(clk) gt half
let samples = length(above)
let rising = above[1,samples-1] gt above[0,samples-2]
let before = time[0,samples-2]
let late = rising and (before gt 3.5u)
let cycles = floor(mean(late)*length(late) + 0.5)

let settle_us = (tlast - tramp) * 1e6
let overshoot_pct = 100 * (vpeak / vfinal - 1)
let vreg_v = vfinal
let clk_cycles = cycles
print settle_us overshoot_pct vreg_v clk_cycles
.endc
.end
