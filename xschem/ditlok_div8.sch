v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------
ditlok_div8.sch -- TSPC divide-by-8
---------------------------------------------------------------
* typed out by xschem/gen/pfd_div8.tcl; edit that script, not this file} -40 -260 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=RSTB}
C {devices/opin.sym} -300 -140 0 1 {name=p3 lab=DIV}
C {devices/iopin.sym} -300 -110 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -80 0 1 {name=p5 lab=VSS}
T {Four-stage Johnson counter of inverting TSPC stages, all clocked by CLK.
Reset holds Y0..Y3 at 1 0 1 0, so DIV (NOT Y3) is high,
falls on the fourth CLK edge after release and rises on the eighth.} 100 -240 0 0 0.3 0.3 {}
C {ditlok_div8_tspc_set.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l2 lab=D0}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 lab=RSTB}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l4 lab=Y0}
C {devices/lab_pin.sym} -80 20 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -80 40 0 0 {name=l6 lab=VSS}
T {stage 0, resets high} -60 80 0 0 0.15 0.15 {}
C {ditlok_div8_tspc_clr.sym} 300 0 0 0 {name=x2}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l7 lab=CLK}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l8 lab=Y0}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l9 lab=RST}
C {devices/lab_pin.sym} 220 10 0 0 {name=l10 lab=RSTB}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l11 lab=Y1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 220 50 0 0 {name=l13 lab=VSS}
T {stage 1, resets low} 240 80 0 0 0.15 0.15 {}
C {ditlok_div8_tspc_set.sym} 600 0 0 0 {name=x3}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l14 lab=CLK}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l15 lab=Y1}
C {devices/lab_pin.sym} 520 0 0 0 {name=l16 lab=RSTB}
C {devices/lab_pin.sym} 680 -40 0 1 {name=l17 lab=Y2}
C {devices/lab_pin.sym} 520 20 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 520 40 0 0 {name=l19 lab=VSS}
T {stage 2, resets high} 540 80 0 0 0.15 0.15 {}
C {ditlok_div8_tspc_clr.sym} 900 0 0 0 {name=x4}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l20 lab=CLK}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l21 lab=Y2}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l22 lab=RST}
C {devices/lab_pin.sym} 820 10 0 0 {name=l23 lab=RSTB}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l24 lab=Y3}
C {devices/lab_pin.sym} 820 30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 820 50 0 0 {name=l26 lab=VSS}
T {stage 3, resets low} 840 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M1
L=0.25
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l27 lab=RST}
C {devices/lab_pin.sym} -20 240 0 0 {name=l28 lab=RSTB}
C {devices/lab_pin.sym} 20 210 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 20 240 0 1 {name=l30 lab=VDD}
T {minimum, static} -60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=M2
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=l31 lab=RST}
C {devices/lab_pin.sym} 240 240 0 0 {name=l32 lab=RSTB}
C {devices/lab_pin.sym} 280 270 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 280 240 0 1 {name=l34 lab=VSS}
T {minimum, static} 200 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=M3
L=0.25
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l35 lab=D0}
C {devices/lab_pin.sym} 500 240 0 0 {name=l36 lab=Y3}
C {devices/lab_pin.sym} 540 210 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 540 240 0 1 {name=l38 lab=VDD}
T {minimum, loads Y3 lightly} 460 290 0 0 0.15 0.15 {}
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
C {devices/lab_pin.sym} 800 210 0 1 {name=l39 lab=D0}
C {devices/lab_pin.sym} 760 240 0 0 {name=l40 lab=Y3}
C {devices/lab_pin.sym} 800 270 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 800 240 0 1 {name=l42 lab=VSS}
T {minimum, loads Y3 lightly} 720 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 240 0 0 {name=M5
L=0.25
W=1.26
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l43 lab=DIV}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l44 lab=Y3}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l46 lab=VDD}
T {drives FB and its wire} 980 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=M6
L=0.15
W=0.64
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l47 lab=DIV}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l48 lab=Y3}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l50 lab=VSS}
T {drives FB and its wire} 1240 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 600 0 0 {name=CW1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 570 0 1 {name=l51 lab=DIV}
C {devices/lab_pin.sym} 0 630 0 1 {name=l52 lab=VSS}
T {wire load estimate, DIV to PFD} -40 650 0 0 0.15 0.15 {}
C {devices/capa.sym} 250 600 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 250 570 0 1 {name=l53 lab=CLK}
C {devices/lab_pin.sym} 250 630 0 1 {name=l54 lab=VSS}
T {wire load estimate, VCO to divider} 210 650 0 0 0.15 0.15 {}
