* Ditlok VCO frequency over every band code
* ---------------------------------------------------------------------------
* bands.sp -- VCO frequency over every band code
* ---------------------------------------------------------------------------

.param vctrl  = 0.8
.param code   = 8
.param enable = 1
.param bit0   = {code - 2*floor(code/2)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit2   = {floor(code/4) - 2*floor(code/8)}
.param bit3   = {floor(code/8)}

* ---- Supplies ---------------------------------------------------------------

vdd   vdd    0  {vdd}
vvco  vddvco 0  {vdd}

* ---- Bias from the pump -----------------------------------------------------
* The pump's IBAND and IBASE mirrors from a 5 uA bench reference. Its
* switches are idle, so both currents go to the dump node.

iref   vdd   iref   5u
vidlel idlel 0      0
vidleh idleh 0      {vdd}
vcpset cpset 0      0.8
rcpset cpset cpout  10k
xcp    idlel idleh idlel idleh iref cpout vtrk vtrk iband ibase vdd 0 ditlok_cp

* ---- Control voltage --------------------------------------------------------
* Set point through R1 (43 kOhm) with C2 (3.7 pF) at the pin, as in the loop.

vset   vset   0      {vctrl}
xr1    vset   vctrl  0  sky130_fd_pr__res_high_po_0p69 l=90.4
xc2    vctrl  0      sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 mf=1

* ---- Code and enable drivers ------------------------------------------------

vb0    d0   0  {bit0*vdd}
vb1    d1   0  {bit1*vdd}
vb2    d2   0  {bit2*vdd}
vb3    d3   0  {bit3*vdd}
ven    den  0  pwl(0 0 2n 0 2.1n {enable*vdd})
xbuf0  d0   0 0 vdd vdd b0  sky130_fd_sc_hd__buf_2
xbuf1  d1   0 0 vdd vdd b1  sky130_fd_sc_hd__buf_2
xbuf2  d2   0 0 vdd vdd b2  sky130_fd_sc_hd__buf_2
xbuf3  d3   0 0 vdd vdd b3  sky130_fd_sc_hd__buf_2
xbufen den  0 0 vdd vdd en  sky130_fd_sc_hd__buf_2

* ---- Oscillator -------------------------------------------------------------

xdut vctrl b0 b1 b2 b3 iband ibase en clk vddvco 0 ditlok_vco

* ---- Clock load -------------------------------------------------------------
* CLK64 buffer, band-search counter buffer and the divider's input gates.

xout   clk 0 0 vdd vdd clk64 sky130_fd_sc_hd__clkbuf_4
xcount clk 0 0 vdd vdd count sky130_fd_sc_hd__clkbuf_1
xdivn  0   clk 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdivp  vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
cwclk  clk   0 20f
cwout  clk64 0 50f
cwcnt  count 0 10f

* ---- Sweep ------------------------------------------------------------------
* The first three cycles after enable are skipped while PB and NB settle.
* Whole cycles are counted from the samples, because the period still moves
* during the first cycles. A measure that fails keeps its old value, so each
* is cleared first, and a missing clock reads as 0 Hz.

.control
set noaskquit
save clk vdd i(vvco)
let freq = vector(48)
let index = 0
let power = 0
let start = 0
foreach vset 0.65 0.80 0.95
  let code = 0
  while code < 16
    alterparam vctrl = $vset
    alterparam code = $&code
    reset
    tran 100p 400n

    let half = 0.5*v(vdd)[0]
    let tfirst = 0
    let tlast = 0
    meas tran tfirst when v(clk)=$&half rise=3
    meas tran tlast  when v(clk)=$&half rise=last
    let above = v(clk) gt half
    let samples = length(above)
    let rising = above[1,samples-1] gt above[0,samples-2]
    let before = time[0,samples-2]
    let counted = rising and (before gt tfirst) and (before lt tlast)
    let cycles = floor(mean(counted)*length(counted) + 0.5)
    if cycles > 3
      let freq[index] = cycles/(tlast - tfirst)
    else
      let freq[index] = 0
    end
    let hertz = freq[index]
    echo "band $&code $vset $&hertz"

    if index = 24
      let isupply = 0
      let tstart = 0
      meas tran isupply avg i(vvco) from=$&tfirst to=$&tlast
      meas tran tstart when v(clk)=$&half rise=1
      let power = -1e6*isupply*v(vdd)[0]
      let start = 1e9*(tstart - 2e-9)
    end

    let index = index + 1
    let code = code + 1
  end
end

* ---- Power-down -------------------------------------------------------------

alterparam vctrl = 0.95
alterparam code = 15
alterparam enable = 0
reset
tran 100p 100n
let ioff = 0
let clkoff = 0
meas tran ioff   avg i(vvco) from=50n to=100n
meas tran clkoff max v(clk)  from=10n to=100n

* ---- Figures ----------------------------------------------------------------
let low  = freq[0,15]
let mid  = freq[16,31]
let high = freq[32,47]
let step = mid[1,15] - mid[0,14]
let kvco = (high - low)/0.3e6
let nearest = 0
let error = 1e9
let k = 0
while k < 16
  if abs(mid[k] - 64e6) < error
    let error = abs(mid[k] - 64e6)
    let nearest = k
  end
  let k = k + 1
end

let step_max_mhz = vecmax(step)/1e6
let step_min_mhz = vecmin(step)/1e6
let kvco_min_mhz_v = vecmin(kvco)
let kvco_max_mhz_v = vecmax(kvco)
let kvco_code8_mhz_v = kvco[8]
let f_code8_mhz = mid[8]/1e6
let code_64mhz = nearest
let kvco_lock_mhz_v = kvco[nearest]
let power_uw = power
let start_ns = start
let off_current_na = -1e9*ioff
let off_clk_mv = 1e3*clkoff
print step_max_mhz step_min_mhz
print kvco_min_mhz_v kvco_max_mhz_v kvco_code8_mhz_v kvco_lock_mhz_v
print f_code8_mhz code_64mhz power_uw start_ns off_current_na off_clk_mv
.endc

.end
