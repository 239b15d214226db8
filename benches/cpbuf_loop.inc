* ---------------------------------------------------------------------------
* cpbuf_loop.inc -- dump buffer loop gain, common to both cpbuf decks
* ---------------------------------------------------------------------------

* ---- Supply and reference ---------------------------------------------------

vdd      vdd      0        {vdd}
iref     vdd      iref     5u

* ---- Pump idle, both currents in the dump node ------------------------------

xup      vdd      0 0 vdd vdd up       sky130_fd_sc_hd__inv_2
xupb     0        0 0 vdd vdd upb      sky130_fd_sc_hd__inv_2
xdn      vdd      0 0 vdd vdd dn       sky130_fd_sc_hd__inv_2
xdnb     0        0 0 vdd vdd dnb      sky130_fd_sc_hd__inv_2

* VCO receivers (MLD, five units, and MBD, nine), from vco_receivers.inc,
* which the deck includes
xrecv    band     base     0        vco_receivers

* ---- Loop opened at the buffer's inverting input ----------------------------

* Tian's method: a series voltage probe and a shunt current probe at the
* same break, each driven alone, keep the closed-loop operating point. The
* break is between VTRK and the buffer's inverting input VFB, which the
* level above ties together.
xpump    up upb dn dnb iref out trk fb band base vdd 0 ditlok_cp
vprobe   fb       trk      dc 0 ac 0
iprobe   0        fb       dc 0 ac 0

* ---- Hold switches open -----------------------------------------------------

* The deck that includes this file hangs the filter's hold switches on OUT
* and VTRK (out, trk) and on the copy's (outc, trkc), with cal, calb and vcal.
xcal     0        0 0 vdd vdd calb     sky130_fd_sc_hd__inv_2
xcalb    calb     0 0 vdd vdd cal      sky130_fd_sc_hd__inv_2
vcal     vcalsrc  0        0.8
rcal     vcalsrc  vcal     100

* ---- Closed-loop copy for the operating point -------------------------------

* The copy has its own supply source, so its power can be read alone.
vddc     vddc     0        {vdd}
irefc    vddc     irefc    5u
xcopy    up upb dn dnb irefc outc trkc trkc bandc basec vddc 0 ditlok_cp
xrecvc   bandc    basec    0        vco_receivers

* ---- Output level -----------------------------------------------------------

vout     hold     0        0.8
rout     hold     out      10k
routc    hold     outc     10k

.control
let pm_least = 360
let ugf_least = 1e12
foreach level 0.45 0.6 0.8 1.0 1.15
  alter vout dc = $level

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  op
  let shift = 1000 * (v(trk) - v(trkc))
  let power = -1e6 * i(vddc) * v(vddc)
  echo "OUT $level V: opened loop sits $&shift mV from the closed one"
  echo "OUT $level V: pump with buffer, reference and band currents draw $&power uW"
  ac dec 20 10k 1g
  set voltage_run = $curplot

  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10k 1g
  let vv = {$voltage_run}.v(fb)
  let iv = {$voltage_run}.i(vprobe)
  let vi = v(fb)
  let ii = i(vprobe)

  * loop gain from the two injections
  let gain = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  meas ac unity when gain_db = 0
  meas ac phase_unity find phase at = unity
  meas ac gain_low find gain_db at = 10e3
  let margin = 180 + phase_unity
  echo "OUT $level V: dc gain $&gain_low dB, unity $&unity Hz, margin $&margin deg"
  if margin < pm_least
    let pm_least = margin
  end
  if abs($level - 0.8) > 0.3
    if unity < ugf_least
      let ugf_least = unity
    end
  end
end
let ugf_least = ugf_least / 1e6
echo "pm_deg = $&pm_least"
echo "ugf_ends_mhz = $&ugf_least"
.endc
