v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------
ditlok_pfd.sch -- tri-state phase-frequency detector
---------------------------------------------------------------
* typed out by xschem/gen/pfd_div8.tcl; edit that script, not this file} -40 -260 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=FB}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=RSTB}
C {devices/opin.sym} -300 -110 0 1 {name=p4 lab=UP}
C {devices/opin.sym} -300 -80 0 1 {name=p5 lab=UPB}
C {devices/opin.sym} -300 -50 0 1 {name=p6 lab=DN}
C {devices/opin.sym} -300 -20 0 1 {name=p7 lab=DNB}
C {devices/iopin.sym} -300 10 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 40 0 1 {name=p9 lab=VSS}
T {Reset path: NAND of both Q, four inverters of delay, then gated with RSTB.
The loop sets the least UP and DN pulse, about 0.55 ns at tt.} 100 -200 0 0 0.3 0.3 {}
C {ditlok_pfd_dff.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l1 lab=REF}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l2 lab=CLRB}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l3 lab=QU}
C {devices/lab_pin.sym} -80 10 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} -80 30 0 0 {name=l5 lab=VSS}
T {REF flip-flop} -60 60 0 0 0.15 0.15 {}
C {ditlok_pfd_dff.sym} 300 0 0 0 {name=x2}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=FB}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l7 lab=CLRB}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l8 lab=QD}
C {devices/lab_pin.sym} 220 10 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l10 lab=VSS}
T {FB flip-flop} 240 60 0 0 0.15 0.15 {}
C {ditlok_pfd_out.sym} 600 0 0 0 {name=x3}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l11 lab=QU}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l12 lab=UP}
C {devices/lab_pin.sym} 680 0 0 1 {name=l13 lab=UPB}
C {devices/lab_pin.sym} 520 0 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 520 20 0 0 {name=l15 lab=VSS}
T {UP driver} 540 60 0 0 0.15 0.15 {}
C {ditlok_pfd_out.sym} 900 0 0 0 {name=x4}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l16 lab=QD}
C {devices/lab_pin.sym} 980 -20 0 1 {name=l17 lab=DN}
C {devices/lab_pin.sym} 980 0 0 1 {name=l18 lab=DNB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 820 20 0 0 {name=l20 lab=VSS}
T {DN driver} 840 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M1
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=BOTHB}
C {devices/lab_pin.sym} -20 240 0 0 {name=l22 lab=QU}
C {devices/lab_pin.sym} 20 210 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 240 0 1 {name=l24 lab=VDD}
T {minimum size} -60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=M2
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 1 {name=l25 lab=BOTHB}
C {devices/lab_pin.sym} 240 240 0 0 {name=l26 lab=QD}
C {devices/lab_pin.sym} 280 210 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 280 240 0 1 {name=l28 lab=VDD}
T {minimum size} 200 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=M3
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=l29 lab=BOTHB}
C {devices/lab_pin.sym} 500 240 0 0 {name=l30 lab=QU}
C {devices/lab_pin.sym} 540 270 0 1 {name=l31 lab=BOTHS_1}
C {devices/lab_pin.sym} 540 240 0 1 {name=l32 lab=VSS}
T {minimum size} 460 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 240 0 0 {name=M4
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 1 {name=l33 lab=BOTHS_1}
C {devices/lab_pin.sym} 760 240 0 0 {name=l34 lab=QD}
C {devices/lab_pin.sym} 800 270 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 800 240 0 1 {name=l36 lab=VSS}
T {minimum size} 720 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M5
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l37 lab=DLY1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l38 lab=BOTHB}
C {devices/lab_pin.sym} 20 450 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 20 480 0 1 {name=l40 lab=VDD}
T {reset delay stage, 2:1 for even edges} -60 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=M6
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l41 lab=DLY1}
C {devices/lab_pin.sym} 240 480 0 0 {name=l42 lab=BOTHB}
C {devices/lab_pin.sym} 280 510 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 280 480 0 1 {name=l44 lab=VSS}
T {reset delay stage, 2:1 for even edges} 200 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=M7
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 510 0 1 {name=l45 lab=DLY2}
C {devices/lab_pin.sym} 500 480 0 0 {name=l46 lab=DLY1}
C {devices/lab_pin.sym} 540 450 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 540 480 0 1 {name=l48 lab=VDD}
T {reset delay stage, 2:1 for even edges} 460 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=M8
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 1 {name=l49 lab=DLY2}
C {devices/lab_pin.sym} 760 480 0 0 {name=l50 lab=DLY1}
C {devices/lab_pin.sym} 800 510 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 800 480 0 1 {name=l52 lab=VSS}
T {reset delay stage, 2:1 for even edges} 720 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 480 0 0 {name=M9
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l53 lab=DLY3}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l54 lab=DLY2}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l56 lab=VDD}
T {reset delay stage, 2:1 for even edges} 980 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=M10
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l57 lab=DLY3}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l58 lab=DLY2}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l60 lab=VSS}
T {reset delay stage, 2:1 for even edges} 1240 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M11
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l61 lab=DLY4}
C {devices/lab_pin.sym} -20 720 0 0 {name=l62 lab=DLY3}
C {devices/lab_pin.sym} 20 690 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 20 720 0 1 {name=l64 lab=VDD}
T {reset delay stage, 2:1 for even edges} -60 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 720 0 0 {name=M12
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 690 0 1 {name=l65 lab=DLY4}
C {devices/lab_pin.sym} 240 720 0 0 {name=l66 lab=DLY3}
C {devices/lab_pin.sym} 280 750 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 280 720 0 1 {name=l68 lab=VSS}
T {reset delay stage, 2:1 for even edges} 200 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M13
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l69 lab=CLR}
C {devices/lab_pin.sym} -20 960 0 0 {name=l70 lab=DLY4}
C {devices/lab_pin.sym} 20 930 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 20 960 0 1 {name=l72 lab=VDD}
T {minimum size} -60 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 960 0 0 {name=M14
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 990 0 1 {name=l73 lab=CLR}
C {devices/lab_pin.sym} 240 960 0 0 {name=l74 lab=RSTB}
C {devices/lab_pin.sym} 280 930 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 280 960 0 1 {name=l76 lab=VDD}
T {minimum size} 200 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=M15
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 1 {name=l77 lab=CLR}
C {devices/lab_pin.sym} 500 960 0 0 {name=l78 lab=DLY4}
C {devices/lab_pin.sym} 540 990 0 1 {name=l79 lab=CLRS_1}
C {devices/lab_pin.sym} 540 960 0 1 {name=l80 lab=VSS}
T {minimum size} 460 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 960 0 0 {name=M16
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 1 {name=l81 lab=CLRS_1}
C {devices/lab_pin.sym} 760 960 0 0 {name=l82 lab=RSTB}
C {devices/lab_pin.sym} 800 990 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 800 960 0 1 {name=l84 lab=VSS}
T {minimum size} 720 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 960 0 0 {name=M17
L=0.15
W=1.68
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 990 0 1 {name=l85 lab=CLRB}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l86 lab=CLR}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l88 lab=VDD}
T {drives six flip-flop inputs} 980 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 960 0 0 {name=M18
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l89 lab=CLRB}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l90 lab=CLR}
C {devices/lab_pin.sym} 1320 990 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1320 960 0 1 {name=l92 lab=VSS}
T {drives six flip-flop inputs} 1240 1010 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1540 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1510 0 1 {name=l93 lab=UP}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l94 lab=VSS}
T {wire load estimate} -40 1590 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1540 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1510 0 1 {name=l95 lab=UPB}
C {devices/lab_pin.sym} 200 1570 0 1 {name=l96 lab=VSS}
T {wire load estimate} 160 1590 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 1540 0 0 {name=CW3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1510 0 1 {name=l97 lab=DN}
C {devices/lab_pin.sym} 400 1570 0 1 {name=l98 lab=VSS}
T {wire load estimate} 360 1590 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1540 0 0 {name=CW4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1510 0 1 {name=l99 lab=DNB}
C {devices/lab_pin.sym} 600 1570 0 1 {name=l100 lab=VSS}
T {wire load estimate} 560 1590 0 0 0.15 0.15 {}
