v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_div8_tspc_set.sch -- TSPC flip-flop, inverting, resets high
* ---------------------------------------------------------------------------} -200 -460 0 0 0.35 0.35 {}
C {devices/ipin.sym} -200 -320 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -200 0 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -200 -280 0 0 {name=p3 lab=RSTB}
C {devices/opin.sym} 1300 0 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -200 -240 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 240 0 1 {name=p6 lab=VSS}
T {Y takes NOT D on the rising CLK edge. RSTB low holds A and Y high and opens the
stage 1 pull-down, so every state node is driven while in reset. Every PMOS has
L 0.25, which keeps its leakage off the dynamic nodes at ff 125 C.} 0 -380 0 0 0.2 0.2 {}
N -200 -240 20 -240 {lab=VDD}
N 20 -240 140 -240 {lab=VDD}
N 140 -240 260 -240 {lab=VDD}
N 260 -240 520 -240 {lab=VDD}
N 520 -240 920 -240 {lab=VDD}
N 920 -240 1120 -240 {lab=VDD}
N -200 240 20 240 {lab=VSS}
N 20 240 140 240 {lab=VSS}
N 140 240 520 240 {lab=VSS}
N 520 240 640 240 {lab=VSS}
N 640 240 920 240 {lab=VSS}
N 920 240 1040 240 {lab=VSS}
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
N 20 0 260 0 {lab=A}
N 260 0 440 0 {lab=A}
N 440 0 440 60 {lab=A}
N 440 60 480 60 {lab=A}
C {devices/lab_wire.sym} 200 0 0 0 {name=l3 lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 60 140 60 {lab=VSS}
N 140 60 140 240 {lab=VSS}
N 20 90 20 150 {lab=S1N}
C {devices/lab_wire.sym} 20 120 0 1 {name=l4 lab=S1N}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M4
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 180 20 210 {lab=VSS}
N 20 210 20 240 {lab=VSS}
C {devices/lab_pin.sym} -20 180 0 0 {name=l5 lab=RSTB}
T {M3: W 0.84, doubled for the series
reset device. M4: RSTB releases A
directly, so the phase window is short.} -80 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -120 0 0 {name=M11
L=0.25
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l6 lab=RSTB}
N 260 -240 260 -150 {lab=VDD}
N 260 -150 260 -120 {lab=VDD}
N 260 -90 260 0 {lab=A}
T {M11, M12: reset
hold only, W 0.42.} 300 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=M5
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
C {devices/lab_pin.sym} 480 -60 0 0 {name=l7 lab=CLK}
N 520 -30 520 0 {lab=B}
N 520 0 520 30 {lab=B}
N 520 0 820 0 {lab=B}
C {devices/lab_wire.sym} 760 0 0 0 {name=l8 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M6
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
C {devices/lab_wire.sym} 520 120 0 1 {name=l9 lab=S2N}
C {sky130_fd_pr/nfet_01v8.sym} 500 180 0 0 {name=M7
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
C {devices/lab_pin.sym} 480 180 0 0 {name=l10 lab=CLK}
T {M6, M7: W 0.84, fast B
discharge for hold margin.} 420 260 0 0 0.2 0.2 {}
N 820 0 820 -60 {lab=B}
N 820 -60 880 -60 {lab=B}
N 820 0 820 180 {lab=B}
N 820 180 880 180 {lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=M8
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
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=M9
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 880 60 0 0 {name=l11 lab=CLK}
N 920 60 1040 60 {lab=VSS}
N 1040 60 1040 240 {lab=VSS}
N 920 90 920 150 {lab=S3N}
C {devices/lab_wire.sym} 920 120 0 1 {name=l12 lab=S3N}
C {sky130_fd_pr/nfet_01v8.sym} 900 180 0 0 {name=M10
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 -120 0 0 {name=M12
L=0.25
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -120 0 0 {name=l13 lab=RSTB}
N 1120 -240 1120 -150 {lab=VDD}
N 1120 -150 1120 -120 {lab=VDD}
N 1120 -90 1120 0 {lab=Y}
T {M9, M10: W 0.84, they drive
the next stage and the feedback.} 820 260 0 0 0.2 0.2 {}
