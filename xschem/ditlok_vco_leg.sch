v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_vco_leg.sch -- switched unit leg of the band current
* ---------------------------------------------------------------------------} -400 -300 0 0 0.35 0.35 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=SUM}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=IBAND}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=BIT}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=SUM}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=BIT}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {Switch on the drain side, so the mirror
device keeps its own Vgs. Minimum size.} 80 -30 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=IBAND}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {Unit mirror, one fifth of the IBAND diode
(1 uA, one band step of about 3 MHz).
W 2 and L 4 keep the sigma of the MSB step
near 0.24 MHz over mismatch.} 80 70 0 0 0.2 0.2 {}
