Ditlok divide-by-8 testbench
* ---------------------------------------------------------------------------
* div8.sp -- divider first edge, ratio, phase window, hold and power
* ---------------------------------------------------------------------------

.param fclk=64e6 trel=100n tstart=0 vpark=0

* ---- Supplies ---------------------------------------------------------------
vdd   vdd  0  {vdd}
vdiv  vdiv 0  {vdd}
vpfd  vpfd 0  {vdd}

* ---- Clock and reset --------------------------------------------------------
* CLK sits at vpark until tstart, then runs at fclk. With vpark at 0 the
* first rising edge at the source is at tstart.
vclk  ck0  0  pulse({vpark} {vdd - vpark} {tstart} 100p 100p {0.5/fclk - 100p} {1/fclk})
xdc1  ck0  0 0 vdd vdd ck1  sky130_fd_sc_hd__inv_2
xdc2  ck1  0 0 vdd vdd clk  sky130_fd_sc_hd__inv_2
vrst  rst0 0  pwl(0 0 {trel} 0 {trel + 100p} {vdd})
xdr1  rst0 0 0 vdd vdd rst1 sky130_fd_sc_hd__inv_2
xdr2  rst1 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2

* ---- Device under test ------------------------------------------------------
xdut  clk rstb div vdiv 0 ditlok_div8

* ---- Load: the PFD's FB input -----------------------------------------------
xpfd  0 div vpfd up upb dn dnb vpfd 0 ditlok_pfd

.control
save v(clk) v(rstb) v(div) i(vdiv)
set vnom = 1.8

* ---- Release at several phases ----------------------------------------------
* Each run releases RSTB three CLK periods in, at a phase spread over the
* period, and measures the first DIV edge and the next period. n counts
* CLK rising edges after the release up to and including the one that
* raised DIV.
*
* The 13 ps print step is deliberate. With a step that divides the clock's
* half period exactly, ngspice stopped on a clock breakpoint with a step of
* 1e-23 s. The 37 ps largest step keeps the 2 us hold runs short and,
* for the same reason, divides none of the source times.
set worst64 = 8
set worst20 = 8
set worst200 = 8
set ratio64 = 8
set ratio20 = 8
set ratio200 = 8
set power = 0
foreach f 64e6 20e6 200e6
  if $f = 64e6
    set phases = ( 0.0625 0.1875 0.3125 0.4375 0.5625 0.6875 0.8125 0.9375 )
  else
    set phases = ( 0.25 0.75 )
  end
  set count = 0
  foreach p $phases
    let tr = (3 + $p) / $f
    let tstop = tr + 18 / $f
    alterparam fclk = $f
    alterparam trel = $&tr
    reset
    tran 13p $&tstop 0 37p
    meas tran supply find v(vdd) at=1n
    let vh = supply / 2
    let trl = 0
    let tfirst = 0
    let tdiv1 = 0
    let tdiv2 = 0
    meas tran trl    when v(rstb)=$&vh rise=1
    meas tran tfirst when v(clk)=$&vh rise=1 from=trl
    meas tran tdiv1  when v(div)=$&vh rise=1 from=trl
    meas tran tdiv2  when v(div)=$&vh rise=2 from=trl
    let n = floor((tdiv1 - tfirst) * $f + 0.5) + 1
    let ratio = (tdiv2 - tdiv1) * $f
    echo "release at phase $p of a $f Hz clock: DIV on edge $&n, period $&ratio edges"
    if $f = 64e6
      if $count = 0
        meas tran idiv avg i(vdiv) from=tdiv1 to=tdiv2
        let power_now = -1e6 * idiv * supply
        set power = "$&power_now"
        set vnom = "$&supply"
      end
      if abs(n - 8) > abs($worst64 - 8)
        set worst64 = "$&n"
      end
      if abs(ratio - 8) > abs($ratio64 - 8)
        set ratio64 = "$&ratio"
      end
    end
    if $f = 20e6
      if abs(n - 8) > abs($worst20 - 8)
        set worst20 = "$&n"
      end
      if abs(ratio - 8) > abs($ratio20 - 8)
        set ratio20 = "$&ratio"
      end
    end
    if $f = 200e6
      if abs(n - 8) > abs($worst200 - 8)
        set worst200 = "$&n"
      end
      if abs(ratio - 8) > abs($ratio200 - 8)
        set ratio200 = "$&ratio"
      end
    end
    let count = $count + 1
    set count = "$&count"
    destroy all
  end
end

* ---- Phase window near a CLK edge -------------------------------------------
* One run finds the fifth CLK edge and the reset driver's delay, then the
* release is stepped through that edge in 10 ps steps. Releases that
* give a first edge other than the eighth mark the window. Edges are
* counted from that known edge, because a crossing search that starts on
* the edge's own ramp can skip it.
alterparam fclk = 64e6
alterparam trel = 100n
reset
tran 13p 120n 0 37p
meas tran supply find v(vdd) at=1n
let vh = supply / 2
meas tran tedge  when v(clk)=$&vh rise=5
meas tran trl    when v(rstb)=$&vh rise=1
let offset = tedge - (trl - 100n)
set offset = "$&offset"
set tedge = "$&tedge"
set vh = "$&vh"
destroy all
set bad = 0
set inside = 8
foreach step -100 -90 -80 -70 -60 -50 -40 -30 -20 -10 0 10 20 30 40 50 60 70 80 90 100
  let tr = $offset + $step * 1e-12
  let tstop = $tedge + 160n
  alterparam trel = $&tr
  reset
  tran 13p $&tstop 0 37p
  let trl = 0
  let tdiv1 = 0
  meas tran trl    when v(rstb)=$vh rise=1
  meas tran tdiv1  when v(div)=$vh rise=1 from=trl
  let n = floor((tdiv1 - $tedge) * 64e6 + 0.5) + 1
  if trl > $tedge
    let n = n - 1
  end
  let early = 1e12 * (trl - $tedge)
  echo "release $&early ps from the edge: DIV on edge $&n"
  if n <> 8
    let bad = $bad + 1
    set bad = "$&bad"
    set inside = "$&n"
  end
  destroy all
end

* ---- Hold in reset ----------------------------------------------------------
* RSTB is held low for 2 us, first with CLK running at 20 MHz, then with
* CLK parked low and parked high. In the parked runs the clock starts
* 20 ns after the release, so every state node must have held for the
* whole 2 us.
alterparam fclk = 20e6
alterparam trel = 2.0123u
alterparam tstart = 0
alterparam vpark = 0
reset
tran 13p 2.45u 0 37p
let trl = 0
let tfirst = 0
let tdiv1 = 0
meas tran trl    when v(rstb)=$vh rise=1
meas tran tfirst when v(clk)=$vh rise=1 from=trl
meas tran tdiv1  when v(div)=$vh rise=1 from=trl
let n = floor((tdiv1 - tfirst) * 20e6 + 0.5) + 1
set hold_run = "$&n"
destroy all

alterparam trel = 2u
alterparam tstart = 2.02u
alterparam vpark = 0
reset
tran 13p 2.45u 0 37p
let trl = 0
let tfirst = 0
let tdiv1 = 0
meas tran trl    when v(rstb)=$vh rise=1
meas tran tfirst when v(clk)=$vh rise=1 from=trl
meas tran tdiv1  when v(div)=$vh rise=1 from=trl
let n = floor((tdiv1 - tfirst) * 20e6 + 0.5) + 1
set hold_low = "$&n"
destroy all

alterparam vpark = $vnom
reset
tran 13p 2.45u 0 37p
let trl = 0
let tfirst = 0
let tdiv1 = 0
meas tran trl    when v(rstb)=$vh rise=1
meas tran tfirst when v(clk)=$vh rise=1 from=trl
meas tran tdiv1  when v(div)=$vh rise=1 from=trl
let n = floor((tdiv1 - tfirst) * 20e6 + 0.5) + 1
set hold_high = "$&n"

* ---- Figures ----------------------------------------------------------------
let window = 10 * $bad
echo "first_edge_count = $worst64"
echo "first_edge_count_20mhz = $worst20"
echo "first_edge_count_200mhz = $worst200"
echo "ratio = $ratio64"
echo "ratio_20mhz = $ratio20"
echo "ratio_200mhz = $ratio200"
echo "power_uw = $power"
echo "window_ps = $&window"
echo "window_count = $inside"
echo "hold_first_edge_count = $hold_run"
echo "hold_parked_low_count = $hold_low"
echo "hold_parked_high_count = $hold_high"
.endc

.end
