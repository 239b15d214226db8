v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_vco_stage.sch -- current-starved ring stage
* ---------------------------------------------------------------------------} -220 -330 0 0 0.35 0.35 {}
N -160 -220 160 -220 {lab=VDD}
N 160 220 -160 220 {lab=VSS}
N 20 -220 20 -180 {lab=VDD}
N 20 -180 20 -150 {lab=VDD}
N -160 -150 -20 -150 {lab=PB}
N 20 -120 20 -90 {lab=PS}
N 20 -60 160 -60 {lab=VDD}
N 160 -60 160 -220 {lab=VDD}
N -160 0 -60 0 {lab=IN}
N -60 0 -60 -60 {lab=IN}
N -60 -60 -20 -60 {lab=IN}
N -60 0 -60 60 {lab=IN}
N -60 60 -20 60 {lab=IN}
N 20 -30 20 0 {lab=OUT}
N 20 0 20 30 {lab=OUT}
N 20 0 240 0 {lab=OUT}
N 20 60 160 60 {lab=VSS}
N 160 60 160 220 {lab=VSS}
N 20 90 20 120 {lab=NS}
N -160 150 -20 150 {lab=NB}
N 20 150 20 180 {lab=VSS}
N 20 180 20 220 {lab=VSS}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 240 0 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -160 -150 0 0 {name=p3 lab=PB}
C {devices/ipin.sym} -160 150 0 0 {name=p4 lab=NB}
C {devices/iopin.sym} -160 -220 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -160 220 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MP1
L=0.5
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {Starve source, W 8 against the W 20 PMOS
diode, so it carries 0.4 of the summed current.
Low threshold and W 8 keep Vsd in saturation
on VREG at ss_1v62_m40.} 180 -170 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 20 -100 0 1 {name=l1 lab=PS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MP2
L=0.35
W=2.8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {Switch. Its gate area is most of the node
load, which tracks supply and corners better
than a MIM capacitor. L 0.35 sets that load
for 64 MHz near code 8 on VREG (about 1.33 V).} 180 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MN2
L=0.35
W=1.4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
T {Switch, half the PMOS width for a trip point
near mid-supply. Low threshold, because the
ring's supply is VREG.} 180 45 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 20 110 0 1 {name=l2 lab=NS}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN1
L=1
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {Starve sink, 1:1 copy of the NMOS diode.} 180 140 0 0 0.2 0.2 {}
