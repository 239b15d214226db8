v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------
ditlok_pfd_dff.sch -- PFD flip-flop, D tied high
---------------------------------------------------------------
* typed out by xschem/gen/pfd_div8.tcl; edit that script, not this file} -40 -260 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -140 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -300 -110 0 0 {name=p2 lab=CLRB}
C {devices/opin.sym} -300 -80 0 1 {name=p3 lab=Q}
C {devices/iopin.sym} -300 -50 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -20 0 1 {name=p5 lab=VSS}
T {Six-NAND edge-triggered flip-flop with D tied high.
CLRB low holds Q low, and Q only rises on a CLK rising edge.} 100 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=N4}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {minimum size, light internal load} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=N1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=N2}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=VDD}
T {minimum size, light internal load} 200 50 0 0 0.15 0.15 {}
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=N1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=N4}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=N1S_1}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
T {minimum size, light internal load} 460 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=N1S_1}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=N2}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
T {minimum size, light internal load} 720 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M5
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 lab=N2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=N1}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=VDD}
T {minimum size, light internal load} 980 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M6
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=N2}
C {devices/lab_pin.sym} -20 240 0 0 {name=l22 lab=CLRB}
C {devices/lab_pin.sym} 20 210 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 240 0 1 {name=l24 lab=VDD}
T {minimum size, light internal load} -60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=M7
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 1 {name=l25 lab=N2}
C {devices/lab_pin.sym} 240 240 0 0 {name=l26 lab=CLK}
C {devices/lab_pin.sym} 280 210 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 280 240 0 1 {name=l28 lab=VDD}
T {minimum size, light internal load} 200 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=M8
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=l29 lab=N2}
C {devices/lab_pin.sym} 500 240 0 0 {name=l30 lab=N1}
C {devices/lab_pin.sym} 540 270 0 1 {name=l31 lab=N2S_1}
C {devices/lab_pin.sym} 540 240 0 1 {name=l32 lab=VSS}
T {minimum size, light internal load} 460 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 240 0 0 {name=M9
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 1 {name=l33 lab=N2S_1}
C {devices/lab_pin.sym} 760 240 0 0 {name=l34 lab=CLRB}
C {devices/lab_pin.sym} 800 270 0 1 {name=l35 lab=N2S_2}
C {devices/lab_pin.sym} 800 240 0 1 {name=l36 lab=VSS}
T {minimum size, light internal load} 720 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=M10
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l37 lab=N2S_2}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l40 lab=VSS}
T {minimum size, light internal load} 980 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M11
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l41 lab=N3}
C {devices/lab_pin.sym} -20 480 0 0 {name=l42 lab=N2}
C {devices/lab_pin.sym} 20 450 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 20 480 0 1 {name=l44 lab=VDD}
T {minimum size, light internal load} -60 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 480 0 0 {name=M12
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 510 0 1 {name=l45 lab=N3}
C {devices/lab_pin.sym} 240 480 0 0 {name=l46 lab=CLK}
C {devices/lab_pin.sym} 280 450 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 280 480 0 1 {name=l48 lab=VDD}
T {minimum size, light internal load} 200 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=M13
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 510 0 1 {name=l49 lab=N3}
C {devices/lab_pin.sym} 500 480 0 0 {name=l50 lab=N4}
C {devices/lab_pin.sym} 540 450 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 540 480 0 1 {name=l52 lab=VDD}
T {minimum size, light internal load} 460 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=M14
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 1 {name=l53 lab=N3}
C {devices/lab_pin.sym} 760 480 0 0 {name=l54 lab=N2}
C {devices/lab_pin.sym} 800 510 0 1 {name=l55 lab=N3S_1}
C {devices/lab_pin.sym} 800 480 0 1 {name=l56 lab=VSS}
T {minimum size, light internal load} 720 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=M15
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l57 lab=N3S_1}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l58 lab=CLK}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l59 lab=N3S_2}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l60 lab=VSS}
T {minimum size, light internal load} 980 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M16
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l61 lab=N3S_2}
C {devices/lab_pin.sym} -20 720 0 0 {name=l62 lab=N4}
C {devices/lab_pin.sym} 20 750 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 720 0 1 {name=l64 lab=VSS}
T {minimum size, light internal load} -60 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 720 0 0 {name=M17
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 1 {name=l65 lab=N4}
C {devices/lab_pin.sym} 240 720 0 0 {name=l66 lab=N3}
C {devices/lab_pin.sym} 280 690 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 280 720 0 1 {name=l68 lab=VDD}
T {minimum size, light internal load} 200 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=M18
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=l69 lab=N4}
C {devices/lab_pin.sym} 500 720 0 0 {name=l70 lab=CLRB}
C {devices/lab_pin.sym} 540 690 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 540 720 0 1 {name=l72 lab=VDD}
T {minimum size, light internal load} 460 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 720 0 0 {name=M19
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 690 0 1 {name=l73 lab=N4}
C {devices/lab_pin.sym} 760 720 0 0 {name=l74 lab=N3}
C {devices/lab_pin.sym} 800 750 0 1 {name=l75 lab=N4S_1}
C {devices/lab_pin.sym} 800 720 0 1 {name=l76 lab=VSS}
T {minimum size, light internal load} 720 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=M20
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l77 lab=N4S_1}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l78 lab=CLRB}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l80 lab=VSS}
T {minimum size, light internal load} 980 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M21
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l81 lab=Q}
C {devices/lab_pin.sym} -20 960 0 0 {name=l82 lab=N2}
C {devices/lab_pin.sym} 20 930 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 20 960 0 1 {name=l84 lab=VDD}
T {minimum size, Q drives three gates} -60 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 960 0 0 {name=M22
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 990 0 1 {name=l85 lab=Q}
C {devices/lab_pin.sym} 240 960 0 0 {name=l86 lab=QB}
C {devices/lab_pin.sym} 280 930 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 280 960 0 1 {name=l88 lab=VDD}
T {minimum size, Q drives three gates} 200 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=M23
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 1 {name=l89 lab=Q}
C {devices/lab_pin.sym} 500 960 0 0 {name=l90 lab=N2}
C {devices/lab_pin.sym} 540 990 0 1 {name=l91 lab=QS_1}
C {devices/lab_pin.sym} 540 960 0 1 {name=l92 lab=VSS}
T {minimum size, Q drives three gates} 460 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 960 0 0 {name=M24
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 1 {name=l93 lab=QS_1}
C {devices/lab_pin.sym} 760 960 0 0 {name=l94 lab=QB}
C {devices/lab_pin.sym} 800 990 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 800 960 0 1 {name=l96 lab=VSS}
T {minimum size, Q drives three gates} 720 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 960 0 0 {name=M25
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 990 0 1 {name=l97 lab=QB}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l100 lab=VDD}
T {minimum size, light internal load} 980 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M26
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l101 lab=QB}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l102 lab=N3}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l104 lab=VDD}
T {minimum size, light internal load} -60 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=M27
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l105 lab=QB}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l106 lab=CLRB}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l108 lab=VDD}
T {minimum size, light internal load} 200 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=M28
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l109 lab=QB}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l110 lab=Q}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l111 lab=QBS_1}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l112 lab=VSS}
T {minimum size, light internal load} 460 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=M29
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l113 lab=QBS_1}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l114 lab=N3}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l115 lab=QBS_2}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l116 lab=VSS}
T {minimum size, light internal load} 720 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=M30
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l117 lab=QBS_2}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l118 lab=CLRB}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l120 lab=VSS}
T {minimum size, light internal load} 980 1250 0 0 0.15 0.15 {}
