* Ditlok VCO period jitter estimate
* ---------------------------------------------------------------------------
* jitter.sp -- ring period jitter from one stage's noise
* ---------------------------------------------------------------------------

.include build/xschem/ditlok_vco_stage.spice
.include benches/div8_clock_load.inc

.param vctrl   = 0.8
.param enstart = 0
.param code    = 8
.param bit0    = {code - 2*floor(code/2)}
.param bit1    = {floor(code/2) - 2*floor(code/4)}
.param bit2    = {floor(code/4) - 2*floor(code/8)}
.param bit3    = {floor(code/8)}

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

vset   vset   0      {vctrl}
xr1    vset   vctrl  0  sky130_fd_pr__res_high_po_0p69 l=90.4
xc2    vctrl  0      sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 mf=1

* ---- Code and enable drivers ------------------------------------------------

vb0    d0    0  {bit0*vdd}
vb1    d1    0  {bit1*vdd}
vb2    d2    0  {bit2*vdd}
vb3    d3    0  {bit3*vdd}
ven    den   0  pwl(0 {enstart*vdd} 2n {enstart*vdd} 2.1n {vdd})
xbuf0  d0    0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf1  d1    0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf2  d2    0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf3  d3    0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbufen den   0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* ---- Oscillator and clock load ----------------------------------------------

vcalsrc vcalsrc 0 0.8
rcal   vcalsrc vcal 200
ccal   vcal   0      2p
xdut vctrl b0 b1 b2 b3 iband ibase en vcal vreg vreg vir vir clk vddvco 0 ditlok_vco

xout   clk 0 0 vdd vdd clk64 sky130_fd_sc_hd__clkbuf_4
xcount clk 0 0 vdd vdd count sky130_fd_sc_hd__clkbuf_1
xdiv   clk vdd 0 div8_clock_load
cwclk  clk   0 20f
cwout  clk64 0 50f
cwcnt  count 0 10f

* ---- Stage under test -------------------------------------------------------
* A copy of one ring stage on the oscillator's own PB and NB, its input held
* at the trip point and its output loaded by the next stage and the ring
* node's wire. The ring inside xdut cannot serve, because at its operating
* point every stage sits inside a closed loop. The copy is the stage's
* schematic, because the extracted VCO is flat, and each node carries the
* 7.8 fF that extraction gives a ring node (7.7 to 8.0 fF).

vtrip  sin  0  dc 0.9 ac 1
xstage sin  sout xdut.pb xdut.nb vreg 0 ditlok_vco_stage
xnext  sout snext xdut.pb xdut.nb vreg 0 ditlok_vco_stage
xlast  snext slast xdut.pb xdut.nb vreg 0 ditlok_vco_stage
cwout1 sout  0 7.8f
cwout2 snext 0 7.8f
cwout3 slast 0 7.8f

* ---- Poly resistor noise check ----------------------------------------------
* Two res_high_po in series against their expected 4kT(R/2). btemp only
* reports the simulation temperature.

vrtest rtop  0  dc 1 ac 1
xrtest rtop  rmid 0 sky130_fd_pr__res_high_po_0p69 l=60
xrload rmid  0    0 sky130_fd_pr__res_high_po_0p69 l=60
btemp  ttemp 0  v=temper
rtemp  ttemp 0  1meg

* ---- Analyses ---------------------------------------------------------------
* The ring runs at the corner's lock band, the code nearest 64 MHz at 0.8 V.
* Short runs step from code 8 towards 64 MHz until the next code lies
* farther away.
* Period, ring-node slope and ramp time come from the running oscillator.
* The stage noise is integrated from 1/(2 pi^2 tau) up, which for white
* current noise on a capacitive node equals the noise gathered over one
* ramp of length tau. Period jitter then follows the impulse-sensitivity
* model of a ring with N stages, with Gamma_rms = sqrt(2 pi^2/(3 eta^3))/N^1.5
* and eta = 0.75. Values pass between plots as shell variables, and each
* noise run leaves its integrated plot current.

.control
set noaskquit
save clk vdd vreg xdut.n3

* ---- Lock band
let target = 64e6
let index = 0
let code = 8
let direction = 0
let best = -1
let besterror = 1e12
while index < 16
  alterparam code = $&code
  reset
  tran 100p 150n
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
  let hertz = cycles/(tlast - tfirst)
  echo "trial $&code $&hertz"
  if abs(hertz - target) < besterror
    let besterror = abs(hertz - target)
    let best = code
  else
    let index = 16
  end
  if direction = 0
    let direction = 1
    if hertz > target
      let direction = -1
    end
  end
  let code = code + direction
  if code < 0
    let index = 16
  end
  if code > 15
    let index = 16
  end
  let index = index + 1
end
alterparam code = $&best
reset

* ---- Running ring
tran 50p 300n
let supply = v(vdd)[0]
let half = 0.5*supply

* The ring swings between VSS and VREG, so its ramp is taken there.
let ring = 0
meas tran ring avg v(vreg) from=100n to=300n
let ringhalf = 0.5*ring
let lower = 0.4*ring
let upper = 0.6*ring
let tfirst = 0
let tlast = 0
let trise1 = 0
let trise2 = 0
meas tran tfirst when v(clk)=$&half rise=4
meas tran tlast  when v(clk)=$&half rise=last
meas tran trise1 when v(xdut.n3)=$&lower rise=4
meas tran trise2 when v(xdut.n3)=$&upper rise=4
let above = v(clk) gt half
let samples = length(above)
let rising = above[1,samples-1] gt above[0,samples-2]
let before = time[0,samples-2]
let counted = rising and (before gt tfirst) and (before lt tlast)
let cycles = floor(mean(counted)*length(counted) + 0.5)
let period = (tlast - tfirst)/cycles
let slope = (upper - lower)/(trise2 - trise1)
let tau = ringhalf/slope
let flow = 1/(2*pi*pi*tau)
set swing = "$&ring"
set period = "$&period"
set slope = "$&slope"
set tau = "$&tau"
set flow = "$&flow"

* ---- Stage at its trip point
alterparam enstart = 1
reset
op
let trip = v(xdut.n1)
set trip = "$&trip"
alter vtrip dc = $trip
op
let offset = v(sout) - v(xdut.n1)
set offset = "$&offset"
noise v(sout) vtrip dec 50 $flow 100g
let vnoise = onoise_total
set vnoise = "$&vnoise"

* ---- Resistor noise
op
let rtotal = -1/i(vrtest)
let kelvin = v(ttemp) + 273.15
set rtotal = "$&rtotal"
set kelvin = "$&kelvin"
noise v(rmid) vrtest lin 2 1meg 2meg
let rnoise = onoise_total

* ---- Figures
let stages = 5
let eta = 0.75
let gamma = sqrt(2*pi*pi/(3*eta*eta*eta))/stages^1.5
let variance = stages*gamma^2*$period^3*$vnoise^2/(4*pi*pi*$tau*$swing^2)
let period_jitter_ps = 1e12*sqrt(variance)
let edge_jitter_ps = 1e12*$vnoise/$slope
let lock_code = best
let frequency_mhz = 1e-6/$period
let ramp_ps = 1e12*$tau
let trip_v = $trip
let trip_offset_mv = 1e3*$offset
let stage_noise_uv = 1e6*$vnoise
let res_noise_ratio = rnoise^2/(4*1.380649e-23*$kelvin*$rtotal/4*1e6)
print lock_code frequency_mhz ramp_ps trip_v trip_offset_mv stage_noise_uv
print edge_jitter_ps period_jitter_ps res_noise_ratio
echo "period_jitter_ps is an estimate from .noise of one stage and an impulse-sensitivity model, not a transient noise simulation"
.endc

.end
