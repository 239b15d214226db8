* Ditlok lock bench, Ip R1 at the lock voltage
* ---------------------------------------------------------------------------
* lock_probe.sp -- pump current through a copy of R1 at VCTRL
* ---------------------------------------------------------------------------

* The lock bench's post script runs this deck in the lock run's folder, after
* the corner's own header and cells, with vlock set to VCTRL at lock. The
* probe stays out of the long transient, where it cost more than half of the
* run time.

.param r1_l  = 90.4
.param iref  = 5u

* ---- Pumps held up and held down ----------------------------------------------

vprobe  vddp   0      {vdd}
vhi     hi     0      {vdd}
iprobeu vddp   irefu  {iref}
iprobed vddp   irefd  {iref}
xprobeu hi 0  0  hi irefu outu vtrku vtrku ibandu ibaseu vddp 0 ditlok_cp
xprobed 0  hi hi 0  irefd outd vtrkd vtrkd ibandd ibased vddp 0 ditlok_cp
vbandu  ibandu 0      0.7
vbaseu  ibaseu 0      0.7
vbandd  ibandd 0      0.7
vbased  ibased 0      0.7

* ---- Copies of R1 with their far end at VCTRL --------------------------------

vfar    farsrc 0      {vlock}
rfar    farsrc far    100
xr1u    outu   far    0  sky130_fd_pr__res_high_po_0p69 l={r1_l}
xr1d    far    outd   0  sky130_fd_pr__res_high_po_0p69 l={r1_l}

.control
op
let ipr1_up = v(outu) - v(far)
let ipr1_dn = v(far) - v(outd)
echo "ipr1_up_v = $&ipr1_up"
echo "ipr1_dn_v = $&ipr1_dn"
.endc
.end
