v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_vco_leg.sch -- switched unit leg of the band current
* ---------------------------------------------------------------------------} -220 -190 0 0 0.35 0.35 {}
N 20 -30 20 -80 {lab=SUM}
N 20 -80 240 -80 {lab=SUM}
N -160 0 -20 0 {lab=BIT}
N 20 0 160 0 {lab=VSS}
N 160 0 160 180 {lab=VSS}
N 20 30 20 70 {lab=X}
N -160 100 -20 100 {lab=IBAND}
N 20 100 20 130 {lab=VSS}
N 20 130 20 180 {lab=VSS}
N -160 180 160 180 {lab=VSS}
C {devices/iopin.sym} 240 -80 0 0 {name=p1 lab=SUM}
C {devices/ipin.sym} -160 100 0 0 {name=p2 lab=IBAND}
C {devices/ipin.sym} -160 0 0 0 {name=p3 lab=BIT}
C {devices/iopin.sym} -160 180 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {Switch on the drain side, so the mirror
device keeps its own Vgs. Minimum size.} 180 -15 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 20 50 0 1 {name=l1 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MM
L=4
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {Unit mirror, one fifth of the IBAND diode
(1 uA, one band step of about 3 MHz).
W 2 and L 4 keep the sigma of the MSB step
near 0.24 MHz over mismatch.} 180 75 0 0 0.2 0.2 {}
