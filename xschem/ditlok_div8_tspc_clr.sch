v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_div8_tspc_clr.sch -- TSPC flip-flop, inverting, resets low
* ---------------------------------------------------------------------------} -200 -540 0 0 0.35 0.35 {}
C {devices/ipin.sym} -200 -360 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -200 0 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=RSTB}
C {devices/opin.sym} 1300 0 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} -200 -240 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 240 0 1 {name=p7 lab=VSS}
T {Y takes NOT D on the rising CLK edge. In reset D is high, so A is driven low
by stage 1. RSTB low holds B high and RST holds Y low. Every PMOS has L 0.25,
which keeps its leakage off the dynamic nodes at ff 125 C.} 0 -450 0 0 0.2 0.2 {}
N -200 -240 20 -240 {lab=VDD}
N 20 -240 140 -240 {lab=VDD}
N 140 -240 520 -240 {lab=VDD}
N 520 -240 660 -240 {lab=VDD}
N 660 -240 920 -240 {lab=VDD}
N -200 240 20 240 {lab=VSS}
N 20 240 520 240 {lab=VSS}
N 520 240 640 240 {lab=VSS}
N 640 240 920 240 {lab=VSS}
N 920 240 1040 240 {lab=VSS}
N 1040 240 1120 240 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=M1
L=0.25
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 20 -240 20 -210 {lab=VDD}
N 20 -210 20 -180 {lab=VDD}
N -200 0 -80 0 {lab=D}
N -80 0 -80 -180 {lab=D}
N -80 -180 -20 -180 {lab=D}
N -80 0 -80 60 {lab=D}
N -80 60 -20 60 {lab=D}
N 20 -150 20 -90 {lab=S1P}
C {devices/lab_wire.sym} 20 -120 0 1 {name=l1 lab=S1P}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M2
L=0.25
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=CLK}
N 20 -60 140 -60 {lab=VDD}
N 140 -60 140 -240 {lab=VDD}
N 20 -30 20 0 {lab=A}
N 20 0 20 30 {lab=A}
N 20 0 440 0 {lab=A}
N 440 0 440 60 {lab=A}
N 440 60 480 60 {lab=A}
C {devices/lab_wire.sym} 200 0 0 0 {name=l3 lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 60 20 90 {lab=VSS}
N 20 90 20 240 {lab=VSS}
T {M3: single device, minimum.} -80 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=M4
L=0.25
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 520 -240 520 -90 {lab=VDD}
N 520 -90 520 -60 {lab=VDD}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l4 lab=CLK}
N 520 -30 520 0 {lab=B}
N 520 0 520 30 {lab=B}
N 520 0 660 0 {lab=B}
N 660 0 820 0 {lab=B}
C {devices/lab_wire.sym} 780 0 0 0 {name=l5 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M5
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 520 60 640 60 {lab=VSS}
N 640 60 640 240 {lab=VSS}
N 520 90 520 150 {lab=S2N}
C {devices/lab_wire.sym} 520 120 0 1 {name=l6 lab=S2N}
C {sky130_fd_pr/nfet_01v8.sym} 500 180 0 0 {name=M6
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 520 180 520 210 {lab=VSS}
N 520 210 520 240 {lab=VSS}
C {devices/lab_pin.sym} 480 180 0 0 {name=l7 lab=CLK}
T {M5, M6: W 0.84, fast B
discharge for hold margin.} 420 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -120 0 0 {name=M10
L=0.25
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l8 lab=RSTB}
N 660 -240 660 -150 {lab=VDD}
N 660 -150 660 -120 {lab=VDD}
N 660 -90 660 0 {lab=B}
T {M10, M11: reset
hold only, W 0.42.} 700 -200 0 0 0.2 0.2 {}
N 820 0 820 -60 {lab=B}
N 820 -60 880 -60 {lab=B}
N 820 0 820 180 {lab=B}
N 820 180 880 180 {lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=M7
L=0.25
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 920 -240 920 -90 {lab=VDD}
N 920 -90 920 -60 {lab=VDD}
N 920 -30 920 0 {lab=Y}
N 920 0 920 30 {lab=Y}
N 920 0 1120 0 {lab=Y}
N 1120 0 1300 0 {lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=M8
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 880 60 0 0 {name=l9 lab=CLK}
N 920 60 1040 60 {lab=VSS}
N 1040 60 1040 240 {lab=VSS}
N 920 90 920 150 {lab=S3N}
C {devices/lab_wire.sym} 920 120 0 1 {name=l10 lab=S3N}
C {sky130_fd_pr/nfet_01v8.sym} 900 180 0 0 {name=M9
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 920 180 920 210 {lab=VSS}
N 920 210 920 240 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=M11
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l11 lab=RST}
N 1120 0 1120 90 {lab=Y}
N 1120 120 1120 150 {lab=VSS}
N 1120 150 1120 240 {lab=VSS}
T {M8, M9: W 0.84,
they drive the next stage.} 820 260 0 0 0.2 0.2 {}
