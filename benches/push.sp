* Ditlok VCO frequency against a supply step
* ---------------------------------------------------------------------------
* push.sp -- VCO supply pushing at code 8
* ---------------------------------------------------------------------------

.param vnom  = {vdd}
.param vstep = 0.05

* ---- Supply ------------------------------------------------------------------
* The pad, bond wire and supply grid are taken as 2 Ohm. The supply sits at
* the corner's value, falls by 50 mV at 1 us and rises 50 mV above it at
* 2 us, each edge taking 10 ns.

vsup  vsup 0 pwl(0 {vnom} 1u {vnom} 1.01u {vnom - vstep} 2u {vnom - vstep}
+                2.01u {vnom + vstep})
rsup  vsup vdd 2

* ---- Bias from the pump -----------------------------------------------------

iref   vdd   iref   5u
vidlel idlel 0      0
xidleh vdd   0 0 vdd vdd idleh sky130_fd_sc_hd__buf_2
vcpset cpset 0      0.8
rcpset cpset cpout  10k
xcp    idlel idleh idlel idleh iref cpout vtrk vtrk iband ibase vdd 0 ditlok_cp

* ---- Control voltage --------------------------------------------------------

vset   vset   0      0.8
xr1    vset   vctrl  0  sky130_fd_pr__res_high_po_0p69 l=90.4
xc2    vctrl  0      sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 mf=1

* ---- Code 8 and enable ------------------------------------------------------

ven    den  0  pwl(0 0 2n 0 2.1n {vnom})
xbuf0  0    0 0 vdd vdd b0  sky130_fd_sc_hd__buf_2
xbuf1  0    0 0 vdd vdd b1  sky130_fd_sc_hd__buf_2
xbuf2  0    0 0 vdd vdd b2  sky130_fd_sc_hd__buf_2
xbuf3  vdd  0 0 vdd vdd b3  sky130_fd_sc_hd__buf_2
xbufen den  0 0 vdd vdd en  sky130_fd_sc_hd__buf_2

* ---- Oscillator -------------------------------------------------------------

vcalsrc vcalsrc 0 0.8
rcal   vcalsrc vcal 200
ccal   vcal   0      2p
xdut vctrl b0 b1 b2 b3 iband ibase en vcal vreg vreg vir vir clk vdd 0 ditlok_vco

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

* ---- Frequency at each supply -----------------------------------------------
* Each level gets 0.5 us to settle, then 20 whole cycles are timed from the
* first rising CLK edge after that. A missing edge gives a negative
* frequency, which fails the row.
*
* KLU and a 100 ps step limit: against 50 ps with the default solver, at
* tt_1v80_27, every frequency read 0.02 % low, the pushing 0.18 against
* 0.16 MHz/V, for a quarter of the processor time. A 200 ps limit read
* 0.48 MHz/V and is not used.

.option klu

.control
set noaskquit
save clk vdd
tran 100p 2.9u

let starts = vector(3)
let starts[0] = 0.5u
let starts[1] = 1.5u
let starts[2] = 2.5u
let freq = vector(3)
let k = 0
while k < 3
  let from = starts[k]
  let supply = 0
  meas tran supply find v(vdd) at=$&from
  let half = 0.5 * supply
  let tfirst = 1
  let tlast = 0
  meas tran tfirst when v(clk)=$&half rise=1 from=$&from
  meas tran tlast  when v(clk)=$&half rise=21 from=$&from
  let freq[k] = 20 / (tlast - tfirst)
  let k = k + 1
end

let f_nom_mhz  = freq[0] / 1e6
let f_low_mhz  = freq[1] / 1e6
let f_high_mhz = freq[2] / 1e6
let slope_low  = (f_nom_mhz - f_low_mhz) / 0.05
let slope_high = (f_high_mhz - f_nom_mhz) / 0.05
let push_mhz_per_v = slope_low
if abs(slope_high) > abs(slope_low)
  let push_mhz_per_v = slope_high
end
print f_nom_mhz f_low_mhz f_high_mhz
print slope_low slope_high
print push_mhz_per_v
.endc

.end
