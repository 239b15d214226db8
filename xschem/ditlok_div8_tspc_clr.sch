v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------
ditlok_div8_tspc_clr.sch -- TSPC flip-flop, inverting, resets low
---------------------------------------------------------------
* typed out by xschem/gen/pfd_div8.tcl; edit that script, not this file} -40 -260 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} -300 -110 0 0 {name=p4 lab=RSTB}
C {devices/opin.sym} -300 -80 0 1 {name=p5 lab=Y}
C {devices/iopin.sym} -300 -50 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -20 0 1 {name=p7 lab=VSS}
T {Y takes NOT D on the rising CLK edge.
In reset D is high, so A is driven low by stage 1.
RSTB low holds B high and RST holds Y low.} 100 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.25
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=S1P}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {L=0.25 keeps pfet leakage off dynamic nodes at ff 125 C} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2
L=0.25
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 lab=S1P}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=VDD}
T {L=0.25 keeps pfet leakage off dynamic nodes at ff 125 C} 200 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=A}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=D}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
T {single device, minimum} 460 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M4
L=0.25
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l13 lab=B}
C {devices/lab_pin.sym} -20 240 0 0 {name=l14 lab=CLK}
C {devices/lab_pin.sym} 20 210 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 20 240 0 1 {name=l16 lab=VDD}
T {L=0.25 keeps pfet leakage off dynamic nodes at ff 125 C} -60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=M5
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=l17 lab=B}
C {devices/lab_pin.sym} 240 240 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 280 270 0 1 {name=l19 lab=S2N}
C {devices/lab_pin.sym} 280 240 0 1 {name=l20 lab=VSS}
T {fast B discharge for hold margin} 200 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=M6
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=l21 lab=S2N}
C {devices/lab_pin.sym} 500 240 0 0 {name=l22 lab=CLK}
C {devices/lab_pin.sym} 540 270 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 540 240 0 1 {name=l24 lab=VSS}
T {fast B discharge for hold margin} 460 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M7
L=0.25
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l25 lab=Y}
C {devices/lab_pin.sym} -20 480 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 20 450 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 480 0 1 {name=l28 lab=VDD}
T {L=0.25 keeps pfet leakage off dynamic nodes at ff 125 C} -60 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=M8
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l29 lab=Y}
C {devices/lab_pin.sym} 240 480 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 280 510 0 1 {name=l31 lab=S3N}
C {devices/lab_pin.sym} 280 480 0 1 {name=l32 lab=VSS}
T {drives next stage} 200 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=M9
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 1 {name=l33 lab=S3N}
C {devices/lab_pin.sym} 500 480 0 0 {name=l34 lab=B}
C {devices/lab_pin.sym} 540 510 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 540 480 0 1 {name=l36 lab=VSS}
T {drives next stage} 460 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M10
L=0.25
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l37 lab=B}
C {devices/lab_pin.sym} -20 720 0 0 {name=l38 lab=RSTB}
C {devices/lab_pin.sym} 20 690 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 20 720 0 1 {name=l40 lab=VDD}
T {reset hold only; L=0.25 keeps pfet leakage off dynamic nodes at ff 125 C} -60 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 720 0 0 {name=M11
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 690 0 1 {name=l41 lab=Y}
C {devices/lab_pin.sym} 240 720 0 0 {name=l42 lab=RST}
C {devices/lab_pin.sym} 280 750 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 280 720 0 1 {name=l44 lab=VSS}
T {reset hold only, minimum} 200 770 0 0 0.15 0.15 {}
