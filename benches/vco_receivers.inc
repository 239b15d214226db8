* ---------------------------------------------------------------------------
* vco_receivers.inc -- the VCO's IBAND and IBASE diodes as kit devices
* ---------------------------------------------------------------------------

* Each unit is its own instance, as in the VCO, so that every unit draws its
* own mismatch. Junction areas are those that the kit symbols give.
.subckt vco_receivers iband ibase vss
xmld1 iband iband vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmld2 iband iband vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmld3 iband iband vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmld4 iband iband vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmld5 iband iband vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmbd1 ibase ibase vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmbd2 ibase ibase vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmbd3 ibase ibase vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmbd4 ibase ibase vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmbd5 ibase ibase vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmbd6 ibase ibase vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmbd7 ibase ibase vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmbd8 ibase ibase vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmbd9 ibase ibase vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends
