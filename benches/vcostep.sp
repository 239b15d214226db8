* Ditlok VCO settling after a band change
* ---------------------------------------------------------------------------
* vcostep.sp -- VCO period after the MSB band step (code 7 to 8)
* ---------------------------------------------------------------------------

.param tstep = 300n

* ---- Supplies ---------------------------------------------------------------

vdd   vdd    0  {vdd}
vvco  vddvco 0  {vdd}

* ---- Bias from the pump -----------------------------------------------------

iref   vdd   iref   5u
vidlel idlel 0      0
vidleh idleh 0      {vdd}
vcpset cpset 0      0.8
rcpset cpset cpout  10k
xcp    idlel idleh idlel idleh iref cpout vtrk vtrk iband ibase vdd 0 ditlok_cp

* ---- Control voltage held at VCAL -------------------------------------------

vset   vset   0      0.8
xr1    vset   vctrl  0  sky130_fd_pr__res_high_po_0p69 l=90.4
xc2    vctrl  0      sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 mf=1

* ---- Code 7, then 8 ---------------------------------------------------------

vlow   dlow   0  pwl(0 {vdd} {tstep} {vdd} {tstep + 80p} 0)
vhigh  dhigh  0  pwl(0 0 {tstep} 0 {tstep + 80p} {vdd})
ven    den    0  pwl(0 0 2n 0 2.1n {vdd})
xbuf0  dlow   0 0 vdd vdd b0  sky130_fd_sc_hd__buf_2
xbuf1  dlow   0 0 vdd vdd b1  sky130_fd_sc_hd__buf_2
xbuf2  dlow   0 0 vdd vdd b2  sky130_fd_sc_hd__buf_2
xbuf3  dhigh  0 0 vdd vdd b3  sky130_fd_sc_hd__buf_2
xbufen den    0 0 vdd vdd en  sky130_fd_sc_hd__buf_2

vcalsrc vcalsrc 0 0.8
rcal   vcalsrc vcal 200
ccal   vcal   0      2p
xdut vctrl b0 b1 b2 b3 iband ibase en vcal vreg vreg vir vir clk vddvco 0 ditlok_vco

* ---- Clock load -------------------------------------------------------------

xout   clk 0 0 vdd vdd clk64 sky130_fd_sc_hd__clkbuf_4
xcount clk 0 0 vdd vdd count sky130_fd_sc_hd__clkbuf_1
xdivn  0   clk 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdivp  vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
cwclk  clk   0 20f
cwout  clk64 0 50f
cwcnt  count 0 10f

* ---- Periods after the step -------------------------------------------------

* The final frequency is the mean over the last 20 periods. The settling time
* is the end of the last period more than 0.2% away from the final period,
* counted from the band change.
.control
save clk vdd
tran 20p 1400n
let half = 0.5 * v(vdd)[0]
let tstep = 300n
let edges = vector(60)
let k = 1
dowhile k <= 60
  let tedge = 0
  meas tran tedge when v(clk)=$&half rise=$&k from=$&tstep
  let edges[k - 1] = tedge
  let k = k + 1
end
let periods = edges[1,59] - edges[0,58]
let final = mean(periods[39,58])
let settle = 0
let k = 0
while k < 59
  if abs(periods[k] / final - 1) > 2e-3
    let settle = edges[k + 1] - tstep
  end
  let k = k + 1
end
let settle_ns = settle * 1e9
let final_mhz = 1e-6 / final
let first_mhz = 1e-6 / periods[0]
print settle_ns final_mhz first_mhz
.endc
.end
