* Ditlok VCO frequency over every band code and the VCTRL window
* ---------------------------------------------------------------------------
* bands.sp -- VCO frequency over every band code and VCTRL level
* ---------------------------------------------------------------------------

.include benches/div8_clock_load.inc

* KLU takes about a sixth less processor time here than the default solver
* and gives the same frequencies to six digits (tt_1v80_27, extracted).
.option klu

* ---- Sweep timing -----------------------------------------------------------
* The schedule is built in the control section. EN stays low with code 15
* and VCTRL at 0.95 V until toff, the code goes to 8 and VCTRL to 0.8 V, EN
* rises at ten, and the sweep starts leadin later. A point settles for
* settle after a level step and for codesettle after a code step, because
* the switched legs disturb IBAND through the gates of their mirrors. The
* first point follows a step of eight codes and 0.35 V. On the regulated
* ring the frequency after a level step settles with a time constant near
* 25 ns (tt_1v80_27, with 30, 60 and 100 ns of settling), so settle is
* 100 ns.
*
* The bench sweeps nine levels for the gains (pm and model benches) or,
* with nlevels = 3, only 0.45, 0.8 and 1.15 V for the overlap at the window's
* ends and the band table at the calibration voltage (bands bench). Those
* steps are 0.35 V, and 100 ns of settling left the frequency 0.3 to 0.7 %
* off at tt_1v80_27, so the three-level sweep settles 150 ns after a level
* step (about six time constants).

.param nlevels     = 3
.param settle      = 100n
.param widesettle  = 150n
.param codesettle  = 150n
.param firstsettle = 120n
.param periods     = 1.5
.param wmin        = 40n
.param edge        = 0.2n
.param toff        = 100n
.param ten         = 130n
.param leadin      = 40n

.csparam nlevels     = {nlevels}
.csparam settle      = {settle}
.csparam widesettle  = {widesettle}
.csparam codesettle  = {codesettle}
.csparam firstsettle = {firstsettle}
.csparam periods     = {periods}
.csparam wmin        = {wmin}
.csparam edge        = {edge}
.csparam toff        = {toff}
.csparam ten         = {ten}
.csparam tsweep      = {ten + leadin}
.csparam supply      = {vdd}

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
* The set point reaches C2 (3.7 pF) at the pin through about 0.5 kOhm, so a
* level step settles within 20 ns.

vset   vset   0  pwl(0 0.95 1n 0.95)
xrs    vset   vctrl  0  sky130_fd_pr__res_high_po_5p73 l=8
xc2    vctrl  0      sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 mf=1

* ---- Code and enable drivers ------------------------------------------------

vb0    d0   0  pwl(0 {vdd} 1n {vdd})
vb1    d1   0  pwl(0 {vdd} 1n {vdd})
vb2    d2   0  pwl(0 {vdd} 1n {vdd})
vb3    d3   0  pwl(0 {vdd} 1n {vdd})
ven    den  0  pwl(0 0 {ten} 0 {ten+0.1n} {vdd})
xbuf0  d0   0 0 vdd vdd b0  sky130_fd_sc_hd__buf_2
xbuf1  d1   0 0 vdd vdd b1  sky130_fd_sc_hd__buf_2
xbuf2  d2   0 0 vdd vdd b2  sky130_fd_sc_hd__buf_2
xbuf3  d3   0 0 vdd vdd b3  sky130_fd_sc_hd__buf_2
xbufen den  0 0 vdd vdd en  sky130_fd_sc_hd__buf_2

* ---- Oscillator -------------------------------------------------------------

vcalsrc vcalsrc 0 0.8
rcal   vcalsrc vcal 200
ccal   vcal   0      2p
xdut vctrl b0 b1 b2 b3 iband ibase en vcal vreg vreg vir vir clk vddvco 0 ditlok_vco

* ---- Clock load -------------------------------------------------------------
* CLK64 buffer, band-search counter buffer and the divider's clock gates.

xout   clk 0 0 vdd vdd clk64 sky130_fd_sc_hd__clkbuf_4
xcount clk 0 0 vdd vdd count sky130_fd_sc_hd__clkbuf_1
xdiv   clk vdd 0 div8_clock_load
cwclk  clk   0 20f
cwout  clk64 0 50f
cwcnt  count 0 10f

* ---- Schedule and measurements ---------------------------------------------
* Codes 0 to 15 follow in turn, and the nine levels run up in even codes and
* down in odd ones, so consecutive points differ by one level or one code.
* After its settling time each point is measured for periods times the
* longest clock period expected there, 1/(slowest + legstep*code), and for
* at least wmin. slowest is about 0.8 of code 0 at ss_1v62_m40 and legstep
* about 0.8 of the least step of a code. CLK runs near 50% duty, so its first
* crossing comes within half a period and 1.5 periods hold a whole one.
* The frequency is the number of whole periods between the first and last
* rising crossings in the window and between the first and last falling
* ones, over the sum of their spans, with every crossing interpolated. A
* point without a whole period reads 0 Hz. The time step is held to 150 ps:
* against 100 ps the nine-level sweep read 0.04 % lower on average (0.19 %
* lower to 0.10 % higher) at ff_1v98_125, for 0.73 of the processor time.
* With 200 ps, code 12 at 0.8 V read 2 % low there, between smooth
* neighbours, so 200 ps is not used.

.control
set noaskquit
save clk vdd i(vvco)
if nlevels = 3
  compose levels  values 0.45 0.80 1.15
  compose slowest values 9e6  26e6 49e6
  let settle = widesettle
else
  compose levels  values 0.45 0.55 0.65 0.75 0.80 0.85 0.95 1.05 1.15
  compose slowest values 9e6  11e6 16e6 23e6 26e6 30e6 36e6 43e6 49e6
end
let legstep = 2.2e6
let count = 16*length(levels)

* ---- Schedule
let start = vector(count + 1)
let opening = vector(count)
let pcode = vector(count)
let plevel = vector(count)
let t = tsweep
let index = 0
while index < count
  let code = floor(index/length(levels))
  let place = index - length(levels)*code
  let step = place
  if code - 2*floor(code/2) = 1
    let step = length(levels) - 1 - place
  end
  let wait = settle
  if place = 0
    let wait = codesettle
  end
  if index = 0
    let wait = firstsettle
  end
  let span = periods/(slowest[step] + legstep*code)
  if span < wmin
    let span = wmin
  end
  let start[index] = t
  let opening[index] = t + wait
  let pcode[index] = code
  let plevel[index] = levels[step]
  let t = t + wait + span
  let index = index + 1
end
let start[count] = t
let tstop = t + 20n

* ---- Sources
* Each source holds its value until a point starts and then ramps to the
* point's value over one edge. Before the sweep the code is 15 and then 8.
let rows = 2 + count
let vsetpwl = vector(4*rows + 2)
let b0pwl = vector(4*rows + 2)
let b1pwl = vector(4*rows + 2)
let b2pwl = vector(4*rows + 2)
let b3pwl = vector(4*rows + 2)
let row = 0
while row < rows
  if row = 0
    let tr = 0
    let tf = 1p
    let vnew = 0.95
    let cnew = 15
  end
  if row = 1
    let tr = toff
    let tf = toff + edge
    let vnew = 0.8
    let cnew = 8
  end
  if row > 1
    let tr = start[row - 2]
    let tf = tr + edge
    let vnew = plevel[row - 2]
    let cnew = pcode[row - 2]
  end
  if row = 0
    let vold = vnew
    let cold = cnew
  end
  let vsetpwl[4*row] = tr
  let vsetpwl[4*row + 1] = vold
  let vsetpwl[4*row + 2] = tf
  let vsetpwl[4*row + 3] = vnew
  let b0pwl[4*row] = tr
  let b0pwl[4*row + 1] = supply*(cold - 2*floor(cold/2))
  let b0pwl[4*row + 2] = tf
  let b0pwl[4*row + 3] = supply*(cnew - 2*floor(cnew/2))
  let b1pwl[4*row] = tr
  let b1pwl[4*row + 1] = supply*(floor(cold/2) - 2*floor(cold/4))
  let b1pwl[4*row + 2] = tf
  let b1pwl[4*row + 3] = supply*(floor(cnew/2) - 2*floor(cnew/4))
  let b2pwl[4*row] = tr
  let b2pwl[4*row + 1] = supply*(floor(cold/4) - 2*floor(cold/8))
  let b2pwl[4*row + 2] = tf
  let b2pwl[4*row + 3] = supply*(floor(cnew/4) - 2*floor(cnew/8))
  let b3pwl[4*row] = tr
  let b3pwl[4*row + 1] = supply*floor(cold/8)
  let b3pwl[4*row + 2] = tf
  let b3pwl[4*row + 3] = supply*floor(cnew/8)
  let vold = vnew
  let cold = cnew
  let row = row + 1
end
let vsetpwl[4*rows] = tstop
let vsetpwl[4*rows + 1] = vold
let b0pwl[4*rows] = tstop
let b0pwl[4*rows + 1] = b0pwl[4*rows - 1]
let b1pwl[4*rows] = tstop
let b1pwl[4*rows + 1] = b1pwl[4*rows - 1]
let b2pwl[4*rows] = tstop
let b2pwl[4*rows + 1] = b2pwl[4*rows - 1]
let b3pwl[4*rows] = tstop
let b3pwl[4*rows + 1] = b3pwl[4*rows - 1]
alter @vset[pwl] = vsetpwl
alter @vb0[pwl] = b0pwl
alter @vb1[pwl] = b1pwl
alter @vb2[pwl] = b2pwl
alter @vb3[pwl] = b3pwl

tran 150p $&tstop
let half = 0.5*v(vdd)[0]

* ---- Power-down
let ioff = 0
let clkoff = 0
meas tran ioff   avg i(vvco) from=50n to=$&toff
meas tran clkoff max v(clk)  from=10n to=$&toff

* ---- First edge
let tstart = 0
meas tran tstart when v(clk)=$&half rise=1 td=$&ten

* ---- Sweep
let power = 0
let index = 0
while index < count
  let code = pcode[index]
  let level = plevel[index]
  let tfrom = opening[index]
  let tto = start[index + 1]
  let counted = 0
  let spanned = 0
  let tfirst = 0
  let tlast = 0
  foreach sense rise fall
    let tone = 0
    let ttwo = 0
    let tend = 0
    meas tran tone when v(clk)=$&half $sense=1 td=$&tfrom
    meas tran ttwo when v(clk)=$&half $sense=2 td=$&tfrom
    let cycles = floor((tto - tone)/(ttwo - tone))
    if cycles > 0
      let rank = cycles + 1
      meas tran tend when v(clk)=$&half $sense=$&rank td=$&tfrom
      if cycles > counted
        let tfirst = tone
        let tlast = tend
      end
      let counted = counted + cycles
      let spanned = spanned + tend - tone
    end
  end
  let hertz = 0
  if counted > 0
    let hertz = counted/spanned
  end
  echo "band $&code $&level $&hertz"
  if code = 8
    if abs(level - 0.8) < 1e-6
      let isupply = 0
      meas tran isupply avg i(vvco) from=$&tfirst to=$&tlast
      let power = -1e6*isupply*v(vdd)[0]
    end
  end
  let index = index + 1
end

* ---- Figures
let power_uw = power
let start_ns = 1e9*(tstart - ten)
let off_current_na = -1e9*ioff
let off_clk_mv = 1e3*clkoff
let sweep_us = 1e6*tstop
print power_uw start_ns off_current_na off_clk_mv sweep_us
.endc

.end
