v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------
ditlok_pfd_out.sch -- complementary pump switch driver
---------------------------------------------------------------
* typed out by xschem/gen/pfd_div8.tcl; edit that script, not this file} -40 -260 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -140 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 -110 0 1 {name=p2 lab=OUT}
C {devices/opin.sym} -300 -80 0 1 {name=p3 lab=OUTB}
C {devices/iopin.sym} -300 -50 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -20 0 1 {name=p5 lab=VSS}
T {The always-on transmission gate matches the first inverter,
so OUT and OUTB cross within a few ps of each other.} 100 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=INB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {minimum, drives one inverter} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=INB}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
T {minimum, drives one inverter} 200 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=INB}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=VDD}
T {drives 10 to 20 fF of switch gate} 460 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=INB}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
T {drives 10 to 20 fF of switch gate} 720 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M5
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l17 lab=MID}
C {devices/lab_pin.sym} -20 240 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 lab=IN}
C {devices/lab_pin.sym} 20 240 0 1 {name=l20 lab=VSS}
T {matches first inverter delay} -60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=M6
L=0.15
W=1.26
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 1 {name=l21 lab=MID}
C {devices/lab_pin.sym} 240 240 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 280 210 0 1 {name=l23 lab=IN}
C {devices/lab_pin.sym} 280 240 0 1 {name=l24 lab=VDD}
T {wide: sets OUT-to-OUTB skew near 0 at tt} 200 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=M7
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l25 lab=OUTB}
C {devices/lab_pin.sym} 500 240 0 0 {name=l26 lab=MID}
C {devices/lab_pin.sym} 540 210 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 540 240 0 1 {name=l28 lab=VDD}
T {same as OUT driver} 460 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 240 0 0 {name=M8
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 1 {name=l29 lab=OUTB}
C {devices/lab_pin.sym} 760 240 0 0 {name=l30 lab=MID}
C {devices/lab_pin.sym} 800 270 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 800 240 0 1 {name=l32 lab=VSS}
T {same as OUT driver} 720 290 0 0 0.15 0.15 {}
