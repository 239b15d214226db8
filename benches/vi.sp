* Ditlok V-to-I amplifier, loop gain over the window
* ---------------------------------------------------------------------------
* vi.sp -- V-to-I amplifier loop gain over VCTRL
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

* ---- Oscillator, V-to-I loop opened at its feedback input -------------------

* Tian's method at the break between VIR, the drain that the amplifier forces
* to VCTRL, and its feedback input VIF, which the level above ties together.
xdut     vctrl b0 b1 b2 b3 iband ibase en vcal vreg vreg vir vif clk vdd 0 ditlok_vco
vprobe   vif      vir      dc 0 ac 0
iprobe   0        vif      dc 0 ac 0

xout     clk      0 0 vdd vdd clk64 sky130_fd_sc_hd__clkbuf_4
cwclk    clk      0        20f

* ---- Loop gain over the window ------------------------------------------------

.control
let pm_least = 360
let ugf_least = 1e12
let gain_least = 1e3
let offset_worst = 0
foreach level 0.45 0.6 0.8 1.0 1.15
  alterparam vctrl = $level
  reset
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  op
  let vir_error = 1e3 * (v(vir) - v(vctrl))
  echo "VCTRL $level V: VIR - VCTRL $&vir_error mV"
  if abs(vir_error) > abs(offset_worst)
    let offset_worst = vir_error
  end
  ac dec 20 1k 1g
  set voltage_run = $curplot

  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1k 1g
  let vv = {$voltage_run}.v(vif)
  let iv = {$voltage_run}.i(vprobe)
  let vi = v(vif)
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
  echo "VCTRL $level V: dc gain $&gain_low dB, unity $&unity Hz, margin $&margin deg"
  if margin < pm_least
    let pm_least = margin
  end
  if unity < ugf_least
    let ugf_least = unity
  end
  if gain_low < gain_least
    let gain_least = gain_low
  end
end

let pm_deg = pm_least
let ugf_mhz = ugf_least / 1e6
let dc_gain_db = gain_least
let offset_mv = offset_worst
print pm_deg ugf_mhz dc_gain_db offset_mv
.endc
.end
