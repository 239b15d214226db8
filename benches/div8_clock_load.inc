* ---------------------------------------------------------------------------
* div8_clock_load.inc -- the divider's CLK input as kit devices
* ---------------------------------------------------------------------------

* CLK drives four gates in each TSPC stage of ditlok_div8 (stages x1 to x4):
* the clocked PMOS of the first and second latch (W 0.84, L 0.25) and the
* clocked NMOS of the second and third latch (W 0.84, L 0.15). Each gate is
* its own instance with the junction areas that the kit symbols give. Drain
* and source sit on the device's own rail, and CW2 is the divider's estimate
* of its CLK wiring.
.subckt div8_clock_load clk vdd vss
xs1p1 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xs1p2 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xs1n2 vss clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xs1n3 vss clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xs2p1 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xs2p2 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xs2n2 vss clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xs2n3 vss clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xs3p1 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xs3p2 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xs3n2 vss clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xs3n3 vss clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xs4p1 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xs4p2 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xs4n2 vss clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xs4n3 vss clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
cw2    clk vss 5f
.ends
