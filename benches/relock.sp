* Ditlok relock bench
* ---------------------------------------------------------------------------
* relock.sp -- lock, disable for 1 us, enable and lock again
* ---------------------------------------------------------------------------

.include spice/ditlok.spice

.param tenable = 230n
.param toff    = 8.23u
.param ton     = 9.23u
.param trun    = 16u
.param tstop   = {ton + trun}
.param iref    = 5u
.param vcal    = 0.8

* ---- Supplies ----------------------------------------------------------------

vpll  vpllsrc 0   {vdd}
rpll  vpllsrc vdd 0.5
cpll  vdd     0   200p
vbench vddb   0   {vdd}

* ---- Stimulus -----------------------------------------------------------------

* Both enable edges fall 95 ns after a reference edge, as in the lock bench.
vrefsrc refsrc 0 pulse(0 {vdd} 10n 200p 200p 62.3n 125n)
xrefdrv refsrc 0 0 vddb vddb ref sky130_fd_sc_hd__clkbuf_2
venable ensrc  0 pwl(0 0 {tenable} 0 {tenable + 200p} {vdd}
+                    {toff} {vdd} {toff + 200p} 0 {ton} 0 {ton + 200p} {vdd})
xendrv  ensrc  0 0 vddb vddb en sky130_fd_sc_hd__buf_2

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

.save v(ref) v(en) v(clk64) v(band3) v(band2) v(band1) v(band0)
+     v(xpll.refi) v(xpll.fb) v(xpll.vctrl) v(xpll.rstba) v(xpll.up) v(xpll.dn)
+     v(vddb) i(vpll)

.option klu
.tran 0.1n {tstop}

.control
run
wrdata vctrl_run.dat v(xpll.vctrl)

* ---- Edge record --------------------------------------------------------------

* The second enable and release are recorded as enable and release, so the
* lock measurements judge the second lock. The first lock ends at disable.
set numdgt = 10
let period = 125n
let last   = length(time) - 1
let vth    = v(vddb)[last] / 2
let tend   = time[last]
let twin   = tend - 16 * period
let stop   = tend
let tjudge = stop - period / 2
print stop > edges.txt
meas tran enable_first when v(en)=$&vth rise=1
print enable_first >> edges.txt
meas tran disable when v(en)=$&vth fall=1
print disable >> edges.txt
meas tran enable when v(en)=$&vth rise=2
print enable >> edges.txt
meas tran release_first when v(xpll.rstba)=$&vth rise=1
print release_first >> edges.txt
meas tran release when v(xpll.rstba)=$&vth rise=2
print release >> edges.txt

let nref = 0
let k = 1
dowhile k < 400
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
dowhile k < 400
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

* ---- Bands and control voltage ---------------------------------------------------

* The first lock's band is read 10 ns before disable.
let tband = disable - 10n
let ilo = 0
let ihi = last
dowhile ihi - ilo > 1
  let mid = floor((ilo + ihi) / 2)
  if time[mid] < tband
    let ilo = mid
  else
    let ihi = mid
  end
end
let code = (v(band3)[ilo] gt vth) * 8 + (v(band2)[ilo] gt vth) * 4
let code = code + (v(band1)[ilo] gt vth) * 2 + (v(band0)[ilo] gt vth)
echo "band_first = $&code"
let code = (v(band3)[last] gt vth) * 8 + (v(band2)[last] gt vth) * 4
let code = code + (v(band1)[last] gt vth) * 2 + (v(band0)[last] gt vth)
echo "band = $&code"

meas tran vctrl_off_min_v min v(xpll.vctrl) from=$&disable to=$&release
meas tran vctrl_off_max_v max v(xpll.vctrl) from=$&disable to=$&release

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
