* Ditlok lock bench
* ---------------------------------------------------------------------------
* lock.sp -- enable, calibrate and lock the whole PLL
* ---------------------------------------------------------------------------

.include spice/ditlok.spice

.param tenable = 230n
.param trun    = 16u
.param tstop   = {tenable + trun}
.param iref    = 5u
.param vcal    = 0.8

* ---- Supplies ----------------------------------------------------------------

* The PLL has its own supply so that its power is read alone. Bench drivers
* and loads sit on VDDB.
vpll  vpllsrc 0   {vdd}
rpll  vpllsrc vdd 0.5
cpll  vdd     0   200p
vbench vddb   0   {vdd}

* ---- Stimulus -----------------------------------------------------------------

vrefsrc refsrc 0 pulse(0 {vdd} 10n 200p 200p 62.3n 125n)
xrefdrv refsrc 0 0 vddb vddb ref sky130_fd_sc_hd__clkbuf_2
venable ensrc  0 pwl(0 0 {tenable} 0 {tenable + 200p} {vdd})
xendrv  ensrc  0 0 vddb vddb en sky130_fd_sc_hd__buf_2

* Reference current from the PLL supply, so it counts in the power figure.
iref  vdd iref {iref}

vcalsrc vcalsrc 0 {vcal}
rcal    vcalsrc vcal 200
ccal    vcal    0    2p

* ---- Device under test --------------------------------------------------------

xpll vdd 0 ref en iref vcal clk64 done band3 band2 band1 band0 ditlok

* ---- Loads --------------------------------------------------------------------

xclkload clk64 0 0 vddb vddb clkload sky130_fd_sc_hd__clkbuf_4
cclkwire clk64 0 20f
xdoneload done  0 0 vddb vddb doneload  sky130_fd_sc_hd__buf_1
xb3load   band3 0 0 vddb vddb band3load sky130_fd_sc_hd__buf_1
xb2load   band2 0 0 vddb vddb band2load sky130_fd_sc_hd__buf_1
xb1load   band1 0 0 vddb vddb band1load sky130_fd_sc_hd__buf_1
xb0load   band0 0 0 vddb vddb band0load sky130_fd_sc_hd__buf_1

.save v(ref) v(en) v(clk64) v(band3) v(band2) v(band1) v(band0) v(done)
+     v(xpll.refi) v(xpll.fb) v(xpll.vctrl) v(xpll.rstba) v(xpll.up) v(xpll.dn)
+     v(vddb) i(vpll)

* KLU is about a quarter faster here than the default solver.
.option klu
.tran 0.1n {tstop}

* The band search is an XSPICE device, for which ngspice lowers the
* truncation tolerance trtol of the whole circuit from 7 to 1. xtrtol keeps
* the default 7. The step stays at most 0.1 ns, so the run takes about as
* many points, with fewer rejected and fewer iterations: 789 against 1077 s
* of processor time at tt_1v80_27, with the same band (7), t_lock
* 7.53 against 7.66 us, VCTRL within 1 mV, ripple 0.37 against 0.34 mV,
* offset 0.03 against 0.08 ns and fout 63.99984 against 64.00016 MHz.
* The option bypass = 1 was tried too and left 2.4 mV of ripple.
.control
set xtrtol = 7
run

* ---- Edge record --------------------------------------------------------------

* print keeps ten digits, which echo does not.
set numdgt = 10
let period = 125n
let last   = length(time) - 1
let vth    = v(vddb)[last] / 2
let tend   = time[last]
let twin   = tend - 16 * period
let stop   = tend
let tjudge = stop - period / 2
print stop > edges.txt
meas tran enable when v(en)=$&vth rise=1
print enable >> edges.txt
meas tran release when v(xpll.rstba)=$&vth rise=1
print release >> edges.txt

let nref = 0
let k = 1
dowhile k < 200
  let tedge = -1
  meas tran tedge when v(xpll.refi)=$&vth rise=$&k
  if tedge < 0
    break
  end
  let ref = tedge
  print ref >> edges.txt
  if tedge le tjudge
    let nref = k
  end
  let k = k + 1
end

let k = 1
dowhile k < 200
  let tedge = -1
  meas tran tedge when v(xpll.fb)=$&vth rise=$&k
  if tedge < 0
    break
  end
  let div = tedge
  print div >> edges.txt
  let k = k + 1
end

let k = 1
dowhile k < 200
  let tedge = -1
  meas tran tedge when v(clk64)=$&vth rise=$&k from=$&twin
  if tedge < 0
    break
  end
  let clk = tedge
  print clk >> edges.txt
  let k = k + 1
end

* ---- Offsets and first pulse as differences --------------------------------------

* An edge time near 16 us carries 10 ps, but a trig/targ difference keeps its
* own six digits. Each offset runs from a reference edge to the first divider
* edge after half a period before it, so the nearest one.
let k = nref - 15
dowhile k le nref
  meas tran tedge when v(xpll.refi)=$&vth rise=$&k
  let window_ref = tedge
  print window_ref >> edges.txt
  let trigfrom = tedge - 1n
  let targfrom = tedge - period / 2
  meas tran tdiff trig v(xpll.refi) val=$&vth td=$&trigfrom rise=1
+                 targ v(xpll.fb)   val=$&vth td=$&targfrom rise=1
  let offset = tdiff
  print offset >> edges.txt
  let k = k + 1
end

let tedge = -1
meas tran tedge when v(xpll.up)=$&vth rise=1 from=$&release
if tedge > 0
  let up_rise = tedge
  print up_rise >> edges.txt
  let trigfrom = tedge - 1n
  meas tran tdiff trig v(xpll.up) val=$&vth td=$&trigfrom rise=1
+                 targ v(xpll.up) val=$&vth td=$&trigfrom fall=1
  let up_width = tdiff
  print up_width >> edges.txt
end
let tedge = -1
meas tran tedge when v(xpll.dn)=$&vth rise=1 from=$&release
if tedge > 0
  let dn_rise = tedge
  print dn_rise >> edges.txt
  let trigfrom = tedge - 1n
  meas tran tdiff trig v(xpll.dn) val=$&vth td=$&trigfrom rise=1
+                 targ v(xpll.dn) val=$&vth td=$&trigfrom fall=1
  let dn_width = tdiff
  print dn_width >> edges.txt
end

* ---- Control voltage over the last 16 reference cycles -----------------------

meas tran ipll avg i(vpll) from=$&twin to=$&tend
let power = -ipll * v(vddb)[last] * 1e3
echo "power_mw = $&power"

let code = (v(band3)[last] gt vth) * 8 + (v(band2)[last] gt vth) * 4
let code = code + (v(band1)[last] gt vth) * 2 + (v(band0)[last] gt vth)
echo "band = $&code"

* ---- Whole run, every 20 ns, for the datasheet's plot -----------------------

let tsample = 0
echo "* time vctrl band done" > record.dat
dowhile tsample < tend
  meas tran sample_vctrl find v(xpll.vctrl) at=$&tsample
  meas tran sample_b3    find v(band3)      at=$&tsample
  meas tran sample_b2    find v(band2)      at=$&tsample
  meas tran sample_b1    find v(band1)      at=$&tsample
  meas tran sample_b0    find v(band0)      at=$&tsample
  meas tran sample_done  find v(done)       at=$&tsample
  let sample_code = (sample_b3 gt vth) * 8 + (sample_b2 gt vth) * 4
  let sample_code = sample_code + (sample_b1 gt vth) * 2 + (sample_b0 gt vth)
  let sample_high = sample_done gt vth
  echo "$&tsample $&sample_vctrl $&sample_code $&sample_high" >> record.dat
  let tsample = tsample + 20n
end

* The record starts four cycles early, and lock.tcl cuts its own window.
let trecord = tend - 20 * period
let lo = 0
let hi = last
dowhile hi - lo > 1
  let mid = floor((lo + hi) / 2)
  if time[mid] < trecord
    let lo = mid
  else
    let hi = mid
  end
end
let wtime  = time[lo, last]
let wvctrl = v(xpll.vctrl)[lo, last]
setplot new
let wtime  = tran1.wtime
let wvctrl = tran1.wvctrl
setscale wtime
wrdata vctrl.dat wvctrl
.endc

.end
