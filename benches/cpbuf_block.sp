Ditlok dump buffer, loop gain with the hold switches' middle nodes
* ---------------------------------------------------------------------------
* cpbuf_block.sp -- dump buffer phase margin of the drawn pump alone
* ---------------------------------------------------------------------------

* ---- Hold switches' middle nodes as kit devices -----------------------------

* The filter has no layout, so its T-switches are copied from its schematic
* onto VTRK: the shunt switches that VTRK drives through the middle nodes MA
* and MB, and the open series switches on those nodes. R1 holds NC1 at the
* level of VCTRL, so both far ends sit on OUT. cw is the schematic's VTRK wire.
.subckt hold_middles vtrk vctrl vcal cal calb vdd vss
xmna1  vcal  cal   ma  vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=10
+          ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725
xmpa1  vcal  calb  ma  vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8
+          ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.0090625 nrs=0.0090625
xmna2  ma    cal   vctrl vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=10
+          ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725
xmpa2  ma    calb  vctrl vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8
+          ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.0090625 nrs=0.0090625
xmnat  ma    calb  vtrk  vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmpat  ma    cal   vtrk  vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmnb1  vcal  cal   mb  vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=10
+          ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725
xmpb1  vcal  calb  mb  vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8
+          ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.0090625 nrs=0.0090625
xmnb2  mb    cal   vctrl vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=10
+          ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725
xmpb2  mb    calb  vctrl vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8
+          ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.0090625 nrs=0.0090625
xmnbt  mb    calb  vtrk  vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmpbt  mb    cal   vtrk  vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
cw     vtrk  vss   50f
.ends

xhold    trk      out      vcal     cal      calb     vdd      0        hold_middles
xholdc   trkc     outc     vcal     cal      calb     vdd      0        hold_middles

* ---- C2 on OUT --------------------------------------------------------------

* Near the buffer's unity gain (8 to 14 MHz) R1 cuts C1 off, and OUT sees C2.
* Without it OUT floats on its 10 kOhm bias, VTRK's swing leaks back into the
* buffer's other input through the open switches, and the margin reads about
* 12 degrees low (59.8 deg at ff_1v98_125 against 71.6).
xc2      out      0        sky130_fd_pr__cap_mim_m3_1 W=43.2 L=43.2 MF=1
xc2c     outc     0        sky130_fd_pr__cap_mim_m3_1 W=43.2 L=43.2 MF=1

.include benches/vco_receivers.inc
.include benches/cpbuf_loop.inc
.end
