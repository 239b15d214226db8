Ditlok loop filter, hold-switch settling and leakage
* ---------------------------------------------------------------------------
* lf.sp -- hold-switch settling from 0 V and 1.15 V, and leakage
* ---------------------------------------------------------------------------

* ---- Supply, reference and idle pump drive ----------------------------------

vdd      vdd      0        {vdd}
xup      vdd      0 0 vdd vdd up       sky130_fd_sc_hd__inv_2
xupb     0        0 0 vdd vdd upb      sky130_fd_sc_hd__inv_2
xdn      vdd      0 0 vdd vdd dn       sky130_fd_sc_hd__inv_2
xdnb     0        0 0 vdd vdd dnb      sky130_fd_sc_hd__inv_2

* ---- Calibration sources ----------------------------------------------------

* Each filter has its own bench reference with pad and wiring, so the two
* settling runs cannot trade charge through VCAL.
vcal     vcalsrc  0        0.8
rcal0    vcalsrc  vcal0    100
ccal0    vcal0    0        2p
rcal1    vcalsrc  vcal1    100
ccal1    vcal1    0        2p
rcalh    vcalsrc  vcalh    100
ccalh    vcalh    0        2p

* ---- Settling from 0 V ------------------------------------------------------

vstep    step     0        pulse(0 {vdd} 20n 0.1n 0.1n 1u 2u)
xcal0    step     0 0 vdd vdd cal0     sky130_fd_sc_hd__buf_2
xcalb0   step     0 0 vdd vdd calb0    sky130_fd_sc_hd__inv_2
iref0    vdd      iref0    5u
* IBAND and IBASE end in the VCO's receivers (MLD, five units, and MBD, nine).
.include benches/vco_receivers.inc
xpump0   up upb dn dnb iref0 vctrl0 trk0 trk0 band0 base0 vdd 0 ditlok_cp
xrecv0   band0    base0    0        vco_receivers
xlf0     vctrl0 vcal0 trk0 cal0 calb0 vdd 0 ditlok_lf

* ---- Settling from 1.15 V ---------------------------------------------------

xcal1    step     0 0 vdd vdd cal1     sky130_fd_sc_hd__buf_2
xcalb1   step     0 0 vdd vdd calb1    sky130_fd_sc_hd__inv_2
iref1    vdd      iref1    5u
xpump1   up upb dn dnb iref1 vctrl1 trk1 trk1 band1 base1 vdd 0 ditlok_cp
xrecv1   band1    base1    0        vco_receivers
xlf1     vctrl1 vcal1 trk1 cal1 calb1 vdd 0 ditlok_lf

.ic v(vctrl0)=0 v(xlf0.nc1)=0 v(vctrl1)=1.15 v(xlf1.nc1)=1.15

* ---- Leakage with the switches open -----------------------------------------

* The pump input gets its own feed from the same level, so the sense source
* carries only what leaks into VCTRL and, through R1, into NC1.
xcalh    0        0 0 vdd vdd calh     sky130_fd_sc_hd__buf_2
xcalbh   0        0 0 vdd vdd calbh    sky130_fd_sc_hd__inv_2
irefh    vdd      irefh    5u
xpumph   up upb dn dnb irefh feedh trkh trkh bandh baseh vdd 0 ditlok_cp
xrecvh   bandh    baseh    0        vco_receivers
xlfh     vctrlh vcalh trkh calh calbh vdd 0 ditlok_lf
vhold    hold     0        0.8
vsense   hold     vctrlh   0
rfeed    hold     feedh    100

* Copy of R1, to turn its drop into the NC1 current at this corner.
xr1copy  rtop     0 0      sky130_fd_pr__res_high_po_0p69 L=90.4 mult=1
vr1copy  rtop     0        1

.control
save v(vctrl0) v(xlf0.nc1) v(vctrl1) v(xlf1.nc1) v(vcal0) v(vcal1) v(cal0) v(vdd)
save i(vsense) v(vctrlh) v(xlfh.nc1) i(vr1copy) v(trkh)

* leakage at three levels
op
let r1 = -1 / i(vr1copy)
set r1_ohm = "$&r1"
let half = v(vdd) / 2
set half_vdd = "$&half"
set leak_worst = 0
foreach level 0.45 0.8 1.15
  alter vhold dc = $level
  op
  let into_total = -i(vsense)
  let into_nc1 = (v(xlfh.nc1) - v(vctrlh)) / $r1_ohm
  let vctrl_na = 1e9 * (into_total - into_nc1)
  let nc1_na = 1e9 * into_nc1
  let track = 1000 * (v(trkh) - v(vctrlh))
  echo "level $level V: VCTRL $&vctrl_na nA, NC1 $&nc1_na nA, VTRK offset $&track mV"
  let worst = max(abs(vctrl_na), abs(nc1_na))
  if worst > $leak_worst
    set leak_worst = "$&worst"
  end
end
alter vhold dc = 0.8

* settling after CAL rises
tran 0.1n 320n
meas tran t_cal when v(cal0) = $half_vdd rise = 1
let t_check = t_cal + 250n
meas tran vcal0_end find v(vcal0) at = $&t_check
meas tran vctrl0_end find v(vctrl0) at = $&t_check
meas tran nc1_0_end find v(xlf0.nc1) at = $&t_check
meas tran vcal1_end find v(vcal1) at = $&t_check
meas tran vctrl1_end find v(vctrl1) at = $&t_check
meas tran nc1_1_end find v(xlf1.nc1) at = $&t_check
let from_low = 1000 * max(abs(vctrl0_end - vcal0_end), abs(nc1_0_end - vcal0_end))
let from_high = 1000 * max(abs(vctrl1_end - vcal1_end), abs(nc1_1_end - vcal1_end))
let settle = max(from_low, from_high)
echo "from 0 V: $&from_low mV, from 1.15 V: $&from_high mV, both nodes"

echo "settle_mv = $&settle"
echo "leak_na = $leak_worst"
.endc
.end
