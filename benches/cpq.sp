Ditlok charge pump, charge of one-sided pulses
* ---------------------------------------------------------------------------
* cpq.sp -- charge per one-sided pulse while the dump buffer carries Ip
* ---------------------------------------------------------------------------

* ---- Supply and reference ---------------------------------------------------

vdd      vdd      0        {vdd}
iref     vdd      iref     5u

* ---- Pulses -----------------------------------------------------------------

* UP alone for 10 ns and 20 ns, then DN alone for 10 ns and 20 ns. The charge
* that grows with the width is Ip, and what is left is the charge shared and
* injected at the two edges.
vupctl   upctl    0   pwl(0 0 100n 0 100.1n {vdd} 110.1n {vdd} 110.2n 0
+                         350n 0 350.1n {vdd} 370.1n {vdd} 370.2n 0)
vdnctl   dnctl    0   pwl(0 0 600n 0 600.1n {vdd} 610.1n {vdd} 610.2n 0
+                         850n 0 850.1n {vdd} 870.1n {vdd} 870.2n 0)
xupb     upctl    0 0 vdd vdd upb      sky130_fd_sc_hd__inv_2
xup      upb      0 0 vdd vdd up       sky130_fd_sc_hd__inv_2
xdnb     dnctl    0 0 vdd vdd dnb      sky130_fd_sc_hd__inv_2
xdn      dnb      0 0 vdd vdd dn       sky130_fd_sc_hd__inv_2

* ---- Pump and its loads -----------------------------------------------------

xpump    up upb dn dnb iref out trk trk band base vdd 0 ditlok_cp

xcal     0        0 0 vdd vdd calb     sky130_fd_sc_hd__inv_2
xcalb    calb     0 0 vdd vdd cal      sky130_fd_sc_hd__inv_2
vcal     vcalsrc  0        0.8
rcal     vcalsrc  vcal     100
xlf      out vcal trk cal calb vdd 0 ditlok_lf

.include benches/vco_receivers.inc
xrecv    band     base     0        vco_receivers

* ---- Output held at the lock level ------------------------------------------

vhold    hold     0        0.8
rsense   hold     sense    100
vsense   sense    out      0

.control
save i(vsense) v(out) v(trk)
tran 10p 1325n

* Each window runs 225 ns past its pulse, because the charge that the buffer's
* input pair borrows from OUT while it carries Ip returns within about 50 ns.
meas tran qidle integ i(vsense) from=1075n to=1325n
let idle = qidle / 250n

meas tran qup1 integ i(vsense) from=75n to=325n
meas tran qup2 integ i(vsense) from=325n to=575n
meas tran qdn1 integ i(vsense) from=575n to=825n
meas tran qdn2 integ i(vsense) from=825n to=1075n
let up1 = -(qup1 - idle * 250n)
let up2 = -(qup2 - idle * 250n)
let dn1 = qdn1 - idle * 250n
let dn2 = qdn2 - idle * 250n

let ip_up = (up2 - up1) / 10n
let ip_dn = (dn2 - dn1) / 10n
let edge_up = up1 - ip_up * 10n
let edge_dn = dn1 - ip_dn * 10n

let error = v(trk) - v(out)
meas tran dump_up min error from=100n to=112n
meas tran dump_dn max error from=600n to=612n

let ip_up_ua = ip_up * 1e6
let ip_dn_ua = ip_dn * 1e6
let edge_up_fc = edge_up * 1e15
let edge_dn_fc = edge_dn * 1e15
let share_up_pct = 100 * edge_up / up1
let share_dn_pct = 100 * edge_dn / dn1
let dump_up_mv = dump_up * 1e3
let dump_dn_mv = dump_dn * 1e3
print ip_up_ua ip_dn_ua edge_up_fc edge_dn_fc share_up_pct share_dn_pct dump_up_mv dump_dn_mv
.endc
.end
