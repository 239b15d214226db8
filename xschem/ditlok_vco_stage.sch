v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_vco_stage.sch -- current-starved ring stage
* ---------------------------------------------------------------------------} -400 -400 0 0 0.35 0.35 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=PB}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=NB}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP1
L=0.5
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=PS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {Starve source, 1:1 copy of the PMOS diode.
Low threshold and W 8 keep Vsd in saturation
at ss_1v62_m40.} 80 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MP2
L=0.75
W=2.8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=PS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=VDD}
T {Switch. Its gate area is most of the node
load, which tracks supply and corners better
than a MIM capacitor. L 0.75 keeps f(I) linear.} 80 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN2
L=0.75
W=1.4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=NS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {Switch, half the PMOS width for a trip point
near mid-supply.} 80 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1
L=1
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 lab=NS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
T {Starve sink, 1:1 copy of the NMOS diode.} 80 70 0 0 0.2 0.2 {}
