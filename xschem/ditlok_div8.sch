v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_div8.sch -- TSPC divide-by-8
* ---------------------------------------------------------------------------} 0 -560 0 0 0.35 0.35 {}
C {devices/ipin.sym} 0 -150 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 0 200 0 0 {name=p2 lab=RSTB}
C {devices/opin.sym} 2200 350 0 0 {name=p3 lab=DIV}
C {devices/iopin.sym} 0 -360 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 -320 0 1 {name=p5 lab=VSS}
T {Four-stage Johnson counter of inverting TSPC stages, all clocked by CLK. Reset holds
Y0 to Y3 at 1 0 1 0, so DIV (NOT Y3) is high, falls on the fourth CLK edge after release
and rises on the eighth. Every PMOS has L 0.25, like those of the stages.} 0 -460 0 0 0.2 0.2 {}
N 0 -150 150 -150 {lab=CLK}
N 150 -150 300 -150 {lab=CLK}
N 300 -150 700 -150 {lab=CLK}
N 700 -150 1100 -150 {lab=CLK}
N 1100 -150 1500 -150 {lab=CLK}
C {devices/capa.sym} 150 -120 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 150 -90 0 0 {name=l1 lab=VSS}
T {CW2: wire load estimate,
VCO to divider.} 60 -60 0 0 0.2 0.2 {}
N 0 200 80 200 {lab=RSTB}
N 80 200 240 200 {lab=RSTB}
N 240 200 640 200 {lab=RSTB}
N 640 200 1040 200 {lab=RSTB}
N 1040 200 1440 200 {lab=RSTB}
N 260 240 620 240 {lab=RST}
N 620 240 1420 240 {lab=RST}
C {devices/lab_wire.sym} 1000 240 0 0 {name=l2 lab=RST}
C {ditlok_div8_tspc_set.sym} 400 0 0 0 {name=x1}
N 300 -150 300 -40 {lab=CLK}
N 300 -40 320 -40 {lab=CLK}
N 240 200 240 0 {lab=RSTB}
N 240 0 320 0 {lab=RSTB}
C {devices/lab_pin.sym} 320 20 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 40 0 0 {name=l4 lab=VSS}
C {ditlok_div8_tspc_clr.sym} 800 0 0 0 {name=x2}
N 700 -150 700 -50 {lab=CLK}
N 700 -50 720 -50 {lab=CLK}
N 640 200 640 10 {lab=RSTB}
N 640 10 720 10 {lab=RSTB}
N 620 240 620 -10 {lab=RST}
N 620 -10 720 -10 {lab=RST}
C {devices/lab_pin.sym} 720 30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 720 50 0 0 {name=l6 lab=VSS}
C {ditlok_div8_tspc_set.sym} 1200 0 0 0 {name=x3}
N 1100 -150 1100 -40 {lab=CLK}
N 1100 -40 1120 -40 {lab=CLK}
N 1040 200 1040 0 {lab=RSTB}
N 1040 0 1120 0 {lab=RSTB}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l8 lab=VSS}
C {ditlok_div8_tspc_clr.sym} 1600 0 0 0 {name=x4}
N 1500 -150 1500 -50 {lab=CLK}
N 1500 -50 1520 -50 {lab=CLK}
N 1440 200 1440 10 {lab=RSTB}
N 1440 10 1520 10 {lab=RSTB}
N 1420 240 1420 -10 {lab=RST}
N 1420 -10 1520 -10 {lab=RST}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1520 50 0 0 {name=l10 lab=VSS}
T {Stage 0, resets high.} 345 80 0 0 0.2 0.2 {}
T {Stage 1, resets low.} 745 90 0 0 0.2 0.2 {}
T {Stage 2, resets high.} 1145 80 0 0 0.2 0.2 {}
T {Stage 3, resets low.} 1545 90 0 0 0.2 0.2 {}
N 480 -40 660 -40 {lab=Y0}
N 660 -40 660 -30 {lab=Y0}
N 660 -30 720 -30 {lab=Y0}
C {devices/lab_wire.sym} 600 -40 0 0 {name=l20 lab=Y0}
N 880 -50 1060 -50 {lab=Y1}
N 1060 -50 1060 -20 {lab=Y1}
N 1060 -20 1120 -20 {lab=Y1}
C {devices/lab_wire.sym} 1000 -50 0 0 {name=l21 lab=Y1}
N 1280 -40 1460 -40 {lab=Y2}
N 1460 -40 1460 -30 {lab=Y2}
N 1460 -30 1520 -30 {lab=Y2}
C {devices/lab_wire.sym} 1400 -40 0 0 {name=l22 lab=Y2}
N 1680 -50 1840 -50 {lab=Y3}
C {devices/lab_wire.sym} 1780 -50 0 0 {name=l23 lab=Y3}
N 80 200 80 340 {lab=RSTB}
C {sky130_fd_pr/pfet_01v8.sym} 120 340 0 0 {name=M1
L=0.25
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 460 0 0 {name=M2
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 100 340 80 340 {lab=RSTB}
N 80 340 80 400 {lab=RSTB}
N 80 400 80 460 {lab=RSTB}
N 80 460 100 460 {lab=RSTB}
N 140 280 140 310 {lab=VDD}
N 140 310 140 340 {lab=VDD}
C {devices/lab_pin.sym} 140 280 0 0 {name=l24 lab=VDD}
N 140 370 140 400 {lab=RST}
N 140 400 140 430 {lab=RST}
N 140 400 260 400 {lab=RST}
N 260 400 260 240 {lab=RST}
N 140 460 140 490 {lab=VSS}
N 140 490 140 520 {lab=VSS}
C {devices/lab_pin.sym} 140 520 0 0 {name=l25 lab=VSS}
T {RST inverter: minimum, static.} 180 500 0 0 0.2 0.2 {}
N 1840 -110 1840 -50 {lab=Y3}
N 1840 -50 1840 10 {lab=Y3}
N 1840 10 1840 290 {lab=Y3}
N 1840 290 1840 410 {lab=Y3}
N 1840 -110 1860 -110 {lab=Y3}
N 1840 10 1860 10 {lab=Y3}
N 1840 290 1860 290 {lab=Y3}
N 1840 410 1860 410 {lab=Y3}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -110 0 0 {name=M3
L=0.25
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 10 0 0 {name=M4
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1900 -170 1900 -140 {lab=VDD}
N 1900 -140 1900 -110 {lab=VDD}
C {devices/lab_pin.sym} 1900 -170 0 0 {name=l26 lab=VDD}
N 1900 -80 1900 -50 {lab=D0}
N 1900 -50 1900 -20 {lab=D0}
N 1900 10 1900 40 {lab=VSS}
N 1900 40 1900 70 {lab=VSS}
C {devices/lab_pin.sym} 1900 70 0 0 {name=l27 lab=VSS}
N 1900 -50 2020 -50 {lab=D0}
N 2020 -50 2020 -250 {lab=D0}
N 2020 -250 260 -250 {lab=D0}
N 260 -250 260 -20 {lab=D0}
N 260 -20 320 -20 {lab=D0}
C {devices/lab_wire.sym} 1200 -250 0 0 {name=l28 lab=D0}
T {D0 inverter: minimum,
loads Y3 lightly.} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 290 0 0 {name=M5
L=0.25
W=1.26
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 410 0 0 {name=M6
L=0.15
W=0.64
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1900 230 1900 260 {lab=VDD}
N 1900 260 1900 290 {lab=VDD}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l29 lab=VDD}
N 1900 320 1900 350 {lab=DIV}
N 1900 350 1900 380 {lab=DIV}
N 1900 410 1900 440 {lab=VSS}
N 1900 440 1900 470 {lab=VSS}
C {devices/lab_pin.sym} 1900 470 0 0 {name=l30 lab=VSS}
N 1900 350 2080 350 {lab=DIV}
N 2080 350 2200 350 {lab=DIV}
T {DIV inverter: drives FB
and its wire.} 1930 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 2080 380 0 0 {name=CW1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2080 410 0 0 {name=l31 lab=VSS}
T {CW1: wire load estimate,
DIV to PFD.} 2120 420 0 0 0.2 0.2 {}
