Ditlok charge pump, up and down current over the output range
* ---------------------------------------------------------------------------
* cp.sp -- pump current mismatch over the output range
* ---------------------------------------------------------------------------

.param upon = 1
.param dnon = 0

* ---- Supply and reference ---------------------------------------------------

vdd      vdd      0        {vdd}
iref     vdd      iref     5u

* ---- Switch drive -----------------------------------------------------------

* One pump is swept twice, first with UP held on and then with DN held on,
* so that its own up and down currents are compared in every sample.
vupctl   upctl    0        {upon*vdd}
vdnctl   dnctl    0        {dnon*vdd}
xupb     upctl    0 0 vdd vdd upb      sky130_fd_sc_hd__inv_2
xup      upb      0 0 vdd vdd up       sky130_fd_sc_hd__inv_2
xdnb     dnctl    0 0 vdd vdd dnb      sky130_fd_sc_hd__inv_2
xdn      dnb      0 0 vdd vdd dn       sky130_fd_sc_hd__inv_2

* ---- Pump and its loads -----------------------------------------------------

xpump    up upb dn dnb iref out trk trk band base vdd 0 ditlok_cp

* OUT is held by the sweep source, so the filter would carry only the
* leakage of its open hold switches here (0.19 nA at most, lf bench), and it
* is left out. The drawn pump is then judged with no schematic beside it.

* VCO receivers (MLD, five units, and MBD, nine)
.include benches/vco_receivers.inc
xrecv    band     base     0        vco_receivers

* ---- Band and base outputs over the receiver range --------------------------

irefb    vdd      irefb    5u
xpumpb   0 vdd 0 vdd irefb outb trkb trkb bandb baseb vdd 0 ditlok_cp
voutb    outb     0        0.8
vband    receive  bandb    0
vbase    receive  baseb    0
vrecv    receive  0        0.7

* ---- Output sweep -----------------------------------------------------------

vout     vsweep   0        0.8
rsense   vsweep   sense    100
vsense   sense    out      0

.control
save i(vsense) v(out) v(trk) i(vband) i(vbase)

* up current leaves the pump into OUT
dc vout 0.45 1.15 0.01
let iup = -i(vsense)
let error_source = 1000 * (v(trk) - v(out))
set up_run = $curplot

* down current enters the pump from OUT
alterparam upon = 0
alterparam dnon = 1
reset
dc vout 0.45 1.15 0.01
let idn = i(vsense)
let iup = {$up_run}.iup
let error_sink = 1000 * (v(trk) - v(out))
let error_source = {$up_run}.error_source
wrdata cp.dat iup idn

let spread = abs(iup - idn)
let middle = mean((iup + idn) / 2)
let worst = vecmax(spread)
let mismatch = 100 * worst / middle
echo "dev_mismatch_pct = $&mismatch"

* dump buffer error while it sources (UP on) and sinks (DN on) the full current
let source_mv = vecmax(abs(error_source))
let sink_mv = vecmax(abs(error_sink))
echo "dump_error_source_mv = $&source_mv"
echo "dump_error_sink_mv = $&sink_mv"

* band and base currents from 0.3 to 1.1 V
dc vrecv 0.3 1.1 0.02
let band_ua = -1e6 * i(vband)
let base_ua = -1e6 * i(vbase)
let band_low = vecmin(band_ua)
let band_high = vecmax(band_ua)
let base_low = vecmin(base_ua)
let base_high = vecmax(base_ua)
echo "IBAND $&band_low to $&band_high uA, IBASE $&base_low to $&base_high uA, 0.3 to 1.1 V"
.endc
.end
