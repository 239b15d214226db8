Ditlok charge pump, up and down current over the output range
* ---------------------------------------------------------------------------
* cp.sp -- pump current mismatch over the output range
* ---------------------------------------------------------------------------

* ---- Supply and reference ---------------------------------------------------

vdd      vdd      0        {vdd}
irefu    vdd      irefu    5u
irefd    vdd      irefd    5u

* ---- Pump with UP held on ---------------------------------------------------

xupa     0        0 0 vdd vdd upu      sky130_fd_sc_hd__inv_2
xupb     vdd      0 0 vdd vdd upbu     sky130_fd_sc_hd__inv_2
xdna     vdd      0 0 vdd vdd dnu      sky130_fd_sc_hd__inv_2
xdnb     0        0 0 vdd vdd dnbu     sky130_fd_sc_hd__inv_2
xpumpu   upu upbu dnu dnbu irefu outu trku bandu baseu vdd 0 ditlok_cp

* ---- Pump with DN held on ---------------------------------------------------

xupc     vdd      0 0 vdd vdd upd      sky130_fd_sc_hd__inv_2
xupd     0        0 0 vdd vdd upbd     sky130_fd_sc_hd__inv_2
xdnc     0        0 0 vdd vdd dnd      sky130_fd_sc_hd__inv_2
xdnd     vdd      0 0 vdd vdd dnbd     sky130_fd_sc_hd__inv_2
xpumpd   upd upbd dnd dnbd irefd outd trkd bandd based vdd 0 ditlok_cp

* ---- Loads ------------------------------------------------------------------

* Each pump drives its own filter, held open, and two VCO receiver stand-ins.
xcal     0        0 0 vdd vdd calb     sky130_fd_sc_hd__inv_2
xcalb    calb     0 0 vdd vdd cal      sky130_fd_sc_hd__inv_2
vcal     vcalsrc  0        0.8
rcal     vcalsrc  vcal     100
xlfu     outu vcal trku cal calb vdd 0 ditlok_lf
xlfd     outd vcal trkd cal calb vdd 0 ditlok_lf

xbandu   bandu bandu 0 0   sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
xbaseu   baseu baseu 0 0   sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
xbandd   bandd bandd 0 0   sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
xbased   based based 0 0   sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1

* ---- Band and base outputs over the receiver range --------------------------

irefb    vdd      irefb    5u
xpumpb   upd upbd dnu dnbu irefb outb trkb bandb baseb vdd 0 ditlok_cp
xlfb     outb vcal trkb cal calb vdd 0 ditlok_lf
voutb    outb     0        0.8
vband    receive  bandb    0
vbase    receive  baseb    0
vrecv    receive  0        0.7

* ---- Output sweep -----------------------------------------------------------

vout     vsweep   0        0.8
rsu      vsweep   senseu   100
vsu      senseu   outu     0
rsd      vsweep   sensed   100
vsd      sensed   outd     0

.control
save i(vsu) i(vsd) v(outu) v(trku) v(outd) v(trkd) i(vband) i(vbase)
dc vout 0.45 1.15 0.01

* up current leaves the pump into OUT, down current enters the pump from OUT
let iup = -i(vsu)
let idn = i(vsd)
wrdata cp.dat IUP IDN

let spread = abs(iup - idn)
let middle = mean((iup + idn) / 2)
let worst = vecmax(spread)
let mismatch = 100 * worst / middle
echo "dev_mismatch_pct = $&mismatch"

* dump buffer error while it sources (up pump) and sinks (down pump) 5 uA
let error_up = 1000 * (v(trku) - v(outu))
let error_down = 1000 * (v(trkd) - v(outd))
let up_060 = error_up[15]
let down_060 = error_down[15]
let up_080 = error_up[35]
let down_080 = error_down[35]
let up_100 = error_up[55]
let down_100 = error_down[55]
echo "OUT 0.6 V: VTRK error $&up_060 mV sourcing, $&down_060 mV sinking"
echo "OUT 0.8 V: VTRK error $&up_080 mV sourcing, $&down_080 mV sinking"
echo "OUT 1.0 V: VTRK error $&up_100 mV sourcing, $&down_100 mV sinking"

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
