Ditlok PFD testbench
* ---------------------------------------------------------------------------
* pfd.sp -- PFD pulse widths, output skew, power and reset
* ---------------------------------------------------------------------------

* ---- Supplies ---------------------------------------------------------------
vdd   vdd  0  {vdd}
vpfd  vpfd 0  {vdd}

* ---- Stimulus ---------------------------------------------------------------
* REF rises every 125 ns from 20 ns. FB follows 1 ns late while RSTB is low,
* leads by 2 ns in the cycle at 395 ns, lags by 2 ns at 520 ns, is aligned
* at 645 and 770 ns, then leads and lags by 0.1 ns at 895 and 1020 ns.
vref  ref0 0  pulse(0 {vdd} 20n 100p 100p 62.4n 125n)
vfb   fb0  0  pwl(0 0
+                 21n 0  21.1n {vdd}   83.5n {vdd}  83.6n 0
+                146n 0 146.1n {vdd}  208.5n {vdd} 208.6n 0
+                271n 0 271.1n {vdd}  333.5n {vdd} 333.6n 0
+                393n 0 393.1n {vdd}  455.5n {vdd} 455.6n 0
+                522n 0 522.1n {vdd}  584.5n {vdd} 584.6n 0
+                645n 0 645.1n {vdd}  707.5n {vdd} 707.6n 0
+                770n 0 770.1n {vdd}  832.5n {vdd} 832.6n 0
+                894.9n 0 895n {vdd}  957.4n {vdd} 957.5n 0
+               1020.1n 0 1020.2n {vdd} 1082.6n {vdd} 1082.7n 0)
* RSTB is released at 290 ns, while REF and FB are both high, and nothing
* may happen before the FB edge at 393 ns.
vrst  rst0 0  pwl(0 0 290n 0 290.1n {vdd})

* ---- Drivers ----------------------------------------------------------------
xdr1  ref0 0 0 vdd vdd ref1 sky130_fd_sc_hd__inv_2
xdr2  ref1 0 0 vdd vdd ref  sky130_fd_sc_hd__inv_2
xdf1  fb0  0 0 vdd vdd fb1  sky130_fd_sc_hd__inv_2
xdf2  fb1  0 0 vdd vdd fb   sky130_fd_sc_hd__inv_2
xds1  rst0 0 0 vdd vdd rst1 sky130_fd_sc_hd__inv_2
xds2  rst1 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2

* ---- Device under test ------------------------------------------------------
xdut  ref fb rstb up upb dn dnb vpfd 0 ditlok_pfd

* ---- Pump switch gates ------------------------------------------------------
* One n and one p gate of 2/0.5 um on each output, about 12 fF.
xlun  0   up  0   0   sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
xlup  vdd up  vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
xlubn 0   upb 0   0   sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
xlubp vdd upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
xldn  0   dn  0   0   sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
xldp  vdd dn  vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
xldbn 0   dnb 0   0   sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
xldbp vdd dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1

* The 13 ps step divides none of the source times, to keep ngspice off a
* collapsed step at a breakpoint.
.tran 13p 1145n

.control
save v(vdd) v(rstb) v(up) v(upb) v(dn) v(dnb) i(vpfd)
run

meas tran supply find v(vdd) at=1n
let vh = supply/2

* ---- Reset hold -------------------------------------------------------------
meas tran rstb_up_max   max v(up) from=0 to=290n
meas tran rstb_dn_max   max v(dn) from=0 to=290n
meas tran trelease      when v(rstb)=$&vh rise=1
meas tran release_up    max v(up) from=trelease to=392n
meas tran release_dn    max v(dn) from=trelease to=392n

* ---- Pulse widths -----------------------------------------------------------
meas tran lead_up  trig v(up) val=$&vh rise=1 from=390n targ v(up) val=$&vh fall=1 from=390n
meas tran lead_dn  trig v(dn) val=$&vh rise=1 from=390n targ v(dn) val=$&vh fall=1 from=390n
meas tran lag_up   trig v(up) val=$&vh rise=1 from=515n targ v(up) val=$&vh fall=1 from=515n
meas tran lag_dn   trig v(dn) val=$&vh rise=1 from=515n targ v(dn) val=$&vh fall=1 from=515n
meas tran algn_up  trig v(up) val=$&vh rise=1 from=640n targ v(up) val=$&vh fall=1 from=640n
meas tran algn_dn  trig v(dn) val=$&vh rise=1 from=640n targ v(dn) val=$&vh fall=1 from=640n
meas tran fine_lead_up trig v(up) val=$&vh rise=1 from=890n targ v(up) val=$&vh fall=1 from=890n
meas tran fine_lead_dn trig v(dn) val=$&vh rise=1 from=890n targ v(dn) val=$&vh fall=1 from=890n
meas tran fine_lag_up  trig v(up) val=$&vh rise=1 from=1015n targ v(up) val=$&vh fall=1 from=1015n
meas tran fine_lag_dn  trig v(dn) val=$&vh rise=1 from=1015n targ v(dn) val=$&vh fall=1 from=1015n
meas tran algn_up_peak max v(up) from=640n to=660n
meas tran algn_dn_peak max v(dn) from=640n to=660n

* ---- Output skew ------------------------------------------------------------
* Worst |t(X) - t(XB)| at mid-supply over both edges of the lead, lag
* and aligned cycles. The control language has no two-argument max, so
* (a + b + |a - b|) / 2 stands in.
let up_skew = 0
let dn_skew = 0
foreach start 390n 515n 640n
  meas tran ta when v(up)=$&vh  rise=1 from=$start
  meas tran tb when v(upb)=$&vh fall=1 from=$start
  meas tran tc when v(up)=$&vh  fall=1 from=$start
  meas tran td when v(upb)=$&vh rise=1 from=$start
  let rise_skew = abs(tb - ta)
  let fall_skew = abs(td - tc)
  let up_skew = (up_skew + rise_skew + abs(up_skew - rise_skew)) / 2
  let up_skew = (up_skew + fall_skew + abs(up_skew - fall_skew)) / 2
  meas tran ta when v(dn)=$&vh  rise=1 from=$start
  meas tran tb when v(dnb)=$&vh fall=1 from=$start
  meas tran tc when v(dn)=$&vh  fall=1 from=$start
  meas tran td when v(dnb)=$&vh rise=1 from=$start
  let rise_skew = abs(tb - ta)
  let fall_skew = abs(td - tc)
  let dn_skew = (dn_skew + rise_skew + abs(dn_skew - rise_skew)) / 2
  let dn_skew = (dn_skew + fall_skew + abs(dn_skew - fall_skew)) / 2
end

* ---- Power while aligned ----------------------------------------------------
meas tran ipfd avg i(vpfd) from=645n to=895n

* ---- Figures ----------------------------------------------------------------
let narrow_lead      = (lead_up + lag_dn - abs(lead_up - lag_dn)) / 2
let narrow_algn      = (algn_up + algn_dn - abs(algn_up - algn_dn)) / 2
let reset_delay_ns   = 1e9 * (narrow_lead + narrow_algn - abs(narrow_lead - narrow_algn)) / 2
let lead_diff_ns     = 1e9 * (lead_dn - lead_up)
let lag_diff_ns      = 1e9 * (lag_up - lag_dn)
let fine_lead_diff_ns= 1e9 * (fine_lead_dn - fine_lead_up)
let fine_lag_diff_ns = 1e9 * (fine_lag_up - fine_lag_dn)
let pulse_peak_v     = (algn_up_peak + algn_dn_peak - abs(algn_up_peak - algn_dn_peak)) / 2
let up_skew_ps       = 1e12 * up_skew
let dn_skew_ps       = 1e12 * dn_skew
let power_uw         = -1e6 * ipfd * supply
let rstb_up_max_v    = rstb_up_max
let rstb_dn_max_v    = rstb_dn_max
let release_up_max_v = release_up
let release_dn_max_v = release_dn

print reset_delay_ns lead_diff_ns lag_diff_ns pulse_peak_v
print fine_lead_diff_ns fine_lag_diff_ns
print up_skew_ps dn_skew_ps power_uw
print rstb_up_max_v rstb_dn_max_v release_up_max_v release_dn_max_v
.endc

.end
