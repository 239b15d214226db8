* Ditlok ring-supply regulator, loop gain and dropout
* ---------------------------------------------------------------------------
* reg.sp -- ring-supply regulator loop gain and dropout
* ---------------------------------------------------------------------------

.param vctrl  = 0.8
.param code   = 8
.param enable = 1
.param bit0   = {code - 2*floor(code/2)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit2   = {floor(code/4) - 2*floor(code/8)}
.param bit3   = {floor(code/8)}

* ---- Supply and references --------------------------------------------------

vdd      vdd      0        {vdd}
iref     vdd      iref     5u
vcalsrc  vcalsrc  0        0.8
rcal     vcalsrc  vcal     200
ccal     vcal     0        2p

* ---- Bias from the pump -----------------------------------------------------

vidlel   idlel    0        0
vidleh   idleh    0        {vdd}
vcpset   cpset    0        0.8
rcpset   cpset    cpout    10k
xcp      idlel idleh idlel idleh iref cpout vtrk vtrk iband ibase vdd 0 ditlok_cp

* ---- Control voltage, code and enable ---------------------------------------

vset     vset     0        {vctrl}
xr1      vset     vctrl    0  sky130_fd_pr__res_high_po_0p69 l=90.4
xc2      vctrl    0        sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 mf=1

vb0      d0       0        {bit0*vdd}
vb1      d1       0        {bit1*vdd}
vb2      d2       0        {bit2*vdd}
vb3      d3       0        {bit3*vdd}
ven      den      0        {enable*vdd}
xbuf0    d0       0 0 vdd vdd b0  sky130_fd_sc_hd__buf_2
xbuf1    d1       0 0 vdd vdd b1  sky130_fd_sc_hd__buf_2
xbuf2    d2       0 0 vdd vdd b2  sky130_fd_sc_hd__buf_2
xbuf3    d3       0 0 vdd vdd b3  sky130_fd_sc_hd__buf_2
xbufen   den      0 0 vdd vdd en  sky130_fd_sc_hd__buf_2

* ---- Oscillator, loop opened at the sense divider ---------------------------

* Tian's method at the break between VREG and the divider's top VRS, which
* the level above ties together. The operating point of a ring is its
* balanced state, in which every stage conducts its whole starving current
* at once. That is about twice the mean current of the running ring, so the
* load and the dropout below are taken on the heavy side.
xdut     vctrl b0 b1 b2 b3 iband ibase en vcal vreg vrs vir vir clk vdd 0 ditlok_vco
vprobe   vrs      vreg     dc 0 ac 0
iprobe   0        vrs      dc 0 ac 0

xout     clk      0 0 vdd vdd clk64 sky130_fd_sc_hd__clkbuf_4
cwclk    clk      0        20f

* ---- Loop gain over the ring's load -----------------------------------------

* Ring off, least current (code 0 at 0.45 V), code 8 at 0.8 V and most
* current (code 15 at 1.15 V).
.control
let enables = vector(4)
let codes = vector(4)
let levels = vector(4)
let enables[1] = 1
let enables[2] = 1
let enables[3] = 1
let codes[2] = 8
let codes[3] = 15
let levels[0] = 0.8
let levels[1] = 0.45
let levels[2] = 0.8
let levels[3] = 1.15
let pm_least = 360
let ugf_least = 1e12
let gain_least = 1e3
let k = 0
while k < 4
  let en_k = enables[k]
  let code_k = codes[k]
  let level_k = levels[k]
  alterparam enable = $&en_k
  alterparam code = $&code_k
  alterparam vctrl = $&level_k
  reset
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  op
  let vring = v(vreg)
  let isupply = -1e6 * i(vdd)
  echo "enable $&en_k code $&code_k VCTRL $&level_k V: VREG $&vring V, supply $&isupply uA"
  ac dec 20 1k 1g
  set voltage_run = $curplot

  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1k 1g
  let vv = {$voltage_run}.v(vrs)
  let iv = {$voltage_run}.i(vprobe)
  let vi = v(vrs)
  let ii = i(vprobe)

  let gain = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  let unity = -1
  let phase_unity = 0
  let gain_low = -1e3
  meas ac unity when gain_db = 0
  meas ac phase_unity find phase at = unity
  meas ac gain_low find gain_db at = 1e3
  let margin = 180 + phase_unity
  if unity < 0
    let margin = -1
  end
  echo "enable $&en_k code $&code_k VCTRL $&level_k V: dc gain $&gain_low dB, unity $&unity Hz, margin $&margin deg"
  if margin < pm_least
    let pm_least = margin
  end
  if unity < ugf_least
    let ugf_least = unity
  end
  if gain_low < gain_least
    let gain_least = gain_low
  end
  let k = k + 1
end

* ---- Dropout at the most current ----------------------------------------------

* The supply is swept from the corner's value down to 1.1 V. Dropout is VDD - VREG
* where VREG has fallen 1% below its value at the corner's supply.
alter vprobe acmag = 0
alter iprobe acmag = 0
op
let top = v(vdd)
let bottom = 1.1
dc vdd $&top $&bottom -5m
let regulated = v(vreg)[0]
let floor_v = 0.99 * regulated
let vdd_drop = 10
meas dc vdd_drop find v(vdd) when v(vreg) = $&floor_v fall=1
let dropout_v = vdd_drop - floor_v

let pm_deg = pm_least
let ugf_mhz = ugf_least / 1e6
let dc_gain_db = gain_least
let vreg_v = regulated
print pm_deg ugf_mhz dc_gain_db vreg_v dropout_v
.endc
.end
