v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_pfd_dff.sch -- PFD flip-flop, D tied high
* ---------------------------------------------------------------------------} -300 -480 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -280 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -300 -240 0 0 {name=p2 lab=CLRB}
C {devices/opin.sym} 2300 600 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -300 -200 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -160 0 1 {name=p5 lab=VSS}
T {Six-NAND edge-triggered flip-flop with D tied high. CLRB low holds Q low,
and Q only rises on a CLK rising edge. Every device is of minimum size
(W 0.42, L 0.15), because the internal loads are light. Q drives three gates.} -300 -390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 -120 0 0 {name=l1 lab=VDD}
N -60 -120 20 -120 {lab=VDD}
N 20 -120 180 -120 {lab=VDD}
N 180 -120 500 -120 {lab=VDD}
N 500 -120 660 -120 {lab=VDD}
N 660 -120 820 -120 {lab=VDD}
N 820 -120 1140 -120 {lab=VDD}
N 1140 -120 1300 -120 {lab=VDD}
N 1300 -120 1460 -120 {lab=VDD}
N 1460 -120 1780 -120 {lab=VDD}
N 1780 -120 1940 -120 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 20 -120 20 -90 {lab=VDD}
N 20 -90 20 -60 {lab=VDD}
N 20 -30 20 0 {lab=N1}
N 20 0 180 0 {lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} 40 60 0 1 {name=M3
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 90 20 150 {lab=N1S_1}
C {devices/lab_wire.sym} 20 120 0 1 {name=lN1S1 lab=N1S_1}
N 20 60 -90 60 {lab=VSS}
N -90 60 -90 180 {lab=VSS}
N -20 -60 -40 -60 {lab=N4}
N -40 -60 -40 0 {lab=N4}
N -40 0 -40 10 {lab=N4}
N -40 10 80 10 {lab=N4}
N 80 10 80 60 {lab=N4}
N 80 60 60 60 {lab=N4}
C {sky130_fd_pr/pfet_01v8.sym} 160 -60 0 0 {name=M2
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 180 -120 180 -90 {lab=VDD}
N 180 -90 180 -60 {lab=VDD}
N 180 -30 180 0 {lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} 40 180 0 1 {name=M4
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 180 20 210 {lab=VSS}
N 20 210 20 360 {lab=VSS}
N -90 180 -90 360 {lab=VSS}
N -90 360 20 360 {lab=VSS}
N 140 -60 120 -60 {lab=N2}
N 120 -60 120 180 {lab=N2}
N 120 180 60 180 {lab=N2}
N 20 0 20 30 {lab=N1}
C {devices/lab_pin.sym} -90 360 0 0 {name=l2 lab=VSS}
N 180 0 440 0 {lab=N1}
C {devices/lab_wire.sym} 400 0 0 0 {name=l3 lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 480 -60 0 0 {name=M5
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 500 -120 500 -90 {lab=VDD}
N 500 -90 500 -60 {lab=VDD}
N 500 -30 500 0 {lab=N2}
N 500 0 660 0 {lab=N2}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 1 {name=M8
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 500 90 500 150 {lab=N2S_1}
C {devices/lab_wire.sym} 500 120 0 1 {name=lN2S1 lab=N2S_1}
N 500 60 390 60 {lab=VSS}
N 390 60 390 180 {lab=VSS}
N 460 -60 440 -60 {lab=N1}
N 440 -60 440 0 {lab=N1}
N 440 0 440 10 {lab=N1}
N 440 10 560 10 {lab=N1}
N 560 10 560 60 {lab=N1}
N 560 60 540 60 {lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 640 -60 0 0 {name=M6
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 660 -120 660 -90 {lab=VDD}
N 660 -90 660 -60 {lab=VDD}
N 660 -30 660 0 {lab=N2}
N 660 0 820 0 {lab=N2}
C {sky130_fd_pr/nfet_01v8.sym} 520 180 0 1 {name=M9
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 500 210 500 270 {lab=N2S_2}
C {devices/lab_wire.sym} 500 240 0 1 {name=lN2S2 lab=N2S_2}
N 500 180 390 180 {lab=VSS}
N 390 180 390 300 {lab=VSS}
N 620 -60 600 -60 {lab=CLRB}
N 600 -60 600 180 {lab=CLRB}
N 600 180 540 180 {lab=CLRB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=M7
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 820 -120 820 -90 {lab=VDD}
N 820 -90 820 -60 {lab=VDD}
N 820 -30 820 0 {lab=N2}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 1 {name=M10
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 500 300 500 330 {lab=VSS}
N 500 330 500 360 {lab=VSS}
N 390 300 390 360 {lab=VSS}
N 390 360 500 360 {lab=VSS}
N 780 -60 760 -60 {lab=CLK}
N 760 -60 760 300 {lab=CLK}
N 760 300 540 300 {lab=CLK}
N 500 0 500 30 {lab=N2}
C {devices/lab_pin.sym} 390 360 0 0 {name=l4 lab=VSS}
N 600 180 600 200 {lab=CLRB}
C {devices/lab_pin.sym} 600 200 0 1 {name=l5 lab=CLRB}
N 760 300 760 320 {lab=CLK}
C {devices/lab_pin.sym} 760 320 0 1 {name=l6 lab=CLK}
N 820 0 950 0 {lab=N2}
N 950 0 1080 0 {lab=N2}
C {devices/lab_wire.sym} 1040 0 0 0 {name=l7 lab=N2}
N 950 0 950 400 {lab=N2}
N 950 400 380 400 {lab=N2}
N 380 400 120 400 {lab=N2}
N 120 400 120 180 {lab=N2}
N 380 400 380 800 {lab=N2}
N 380 800 460 800 {lab=N2}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -60 0 0 {name=M11
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1140 -120 1140 -90 {lab=VDD}
N 1140 -90 1140 -60 {lab=VDD}
N 1140 -30 1140 0 {lab=N3}
N 1140 0 1300 0 {lab=N3}
C {sky130_fd_pr/nfet_01v8.sym} 1160 60 0 1 {name=M14
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1140 90 1140 150 {lab=N3S_1}
C {devices/lab_wire.sym} 1140 120 0 1 {name=lN3S1 lab=N3S_1}
N 1140 60 1030 60 {lab=VSS}
N 1030 60 1030 180 {lab=VSS}
N 1100 -60 1080 -60 {lab=N2}
N 1080 -60 1080 0 {lab=N2}
N 1080 0 1080 10 {lab=N2}
N 1080 10 1200 10 {lab=N2}
N 1200 10 1200 60 {lab=N2}
N 1200 60 1180 60 {lab=N2}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -60 0 0 {name=M12
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1300 -120 1300 -90 {lab=VDD}
N 1300 -90 1300 -60 {lab=VDD}
N 1300 -30 1300 0 {lab=N3}
N 1300 0 1460 0 {lab=N3}
C {sky130_fd_pr/nfet_01v8.sym} 1160 180 0 1 {name=M15
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1140 210 1140 270 {lab=N3S_2}
C {devices/lab_wire.sym} 1140 240 0 1 {name=lN3S2 lab=N3S_2}
N 1140 180 1030 180 {lab=VSS}
N 1030 180 1030 300 {lab=VSS}
N 1260 -60 1240 -60 {lab=CLK}
N 1240 -60 1240 180 {lab=CLK}
N 1240 180 1180 180 {lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -60 0 0 {name=M13
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1460 -120 1460 -90 {lab=VDD}
N 1460 -90 1460 -60 {lab=VDD}
N 1460 -30 1460 0 {lab=N3}
C {sky130_fd_pr/nfet_01v8.sym} 1160 300 0 1 {name=M16
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1140 300 1140 330 {lab=VSS}
N 1140 330 1140 360 {lab=VSS}
N 1030 300 1030 360 {lab=VSS}
N 1030 360 1140 360 {lab=VSS}
N 1420 -60 1400 -60 {lab=N4}
N 1400 -60 1400 300 {lab=N4}
N 1400 300 1180 300 {lab=N4}
N 1140 0 1140 30 {lab=N3}
C {devices/lab_pin.sym} 1030 360 0 0 {name=l8 lab=VSS}
N 1240 180 1240 200 {lab=CLK}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l9 lab=CLK}
N 1460 0 1600 0 {lab=N3}
N 1600 0 1720 0 {lab=N3}
C {devices/lab_wire.sym} 1690 0 0 0 {name=l10 lab=N3}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -60 0 0 {name=M17
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1780 -120 1780 -90 {lab=VDD}
N 1780 -90 1780 -60 {lab=VDD}
N 1780 -30 1780 0 {lab=N4}
N 1780 0 1940 0 {lab=N4}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 1 {name=M19
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1780 90 1780 150 {lab=N4S_1}
C {devices/lab_wire.sym} 1780 120 0 1 {name=lN4S1 lab=N4S_1}
N 1780 60 1670 60 {lab=VSS}
N 1670 60 1670 180 {lab=VSS}
N 1740 -60 1720 -60 {lab=N3}
N 1720 -60 1720 0 {lab=N3}
N 1720 0 1720 10 {lab=N3}
N 1720 10 1840 10 {lab=N3}
N 1840 10 1840 60 {lab=N3}
N 1840 60 1820 60 {lab=N3}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -60 0 0 {name=M18
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1940 -120 1940 -90 {lab=VDD}
N 1940 -90 1940 -60 {lab=VDD}
N 1940 -30 1940 0 {lab=N4}
C {sky130_fd_pr/nfet_01v8.sym} 1800 180 0 1 {name=M20
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1780 180 1780 210 {lab=VSS}
N 1780 210 1780 360 {lab=VSS}
N 1670 180 1670 360 {lab=VSS}
N 1670 360 1780 360 {lab=VSS}
N 1900 -60 1880 -60 {lab=CLRB}
N 1880 -60 1880 180 {lab=CLRB}
N 1880 180 1820 180 {lab=CLRB}
N 1780 0 1780 30 {lab=N4}
C {devices/lab_pin.sym} 1670 360 0 0 {name=l11 lab=VSS}
N 1880 180 1880 200 {lab=CLRB}
C {devices/lab_pin.sym} 1880 200 0 1 {name=l12 lab=CLRB}
N 1940 0 2000 0 {lab=N4}
N 2000 0 2000 -200 {lab=N4}
N 2000 -200 -140 -200 {lab=N4}
N -140 -200 -140 0 {lab=N4}
N -140 0 -40 0 {lab=N4}
N 2000 0 2000 420 {lab=N4}
N 2000 420 1400 420 {lab=N4}
N 1400 420 1400 300 {lab=N4}
C {devices/lab_wire.sym} 1000 -200 0 0 {name=l13 lab=N4}
C {devices/lab_pin.sym} 480 680 0 0 {name=l14 lab=VDD}
N 480 680 520 680 {lab=VDD}
N 520 680 680 680 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 740 0 0 {name=M21
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 520 680 520 710 {lab=VDD}
N 520 710 520 740 {lab=VDD}
N 520 770 520 800 {lab=Q}
N 520 800 680 800 {lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 540 860 0 1 {name=M23
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 520 890 520 950 {lab=QS_1}
C {devices/lab_wire.sym} 520 920 0 1 {name=lQS1 lab=QS_1}
N 520 860 410 860 {lab=VSS}
N 410 860 410 980 {lab=VSS}
N 480 740 460 740 {lab=N2}
N 460 740 460 800 {lab=N2}
N 460 800 460 810 {lab=N2}
N 460 810 580 810 {lab=N2}
N 580 810 580 860 {lab=N2}
N 580 860 560 860 {lab=N2}
C {sky130_fd_pr/pfet_01v8.sym} 660 740 0 0 {name=M22
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 680 680 680 710 {lab=VDD}
N 680 710 680 740 {lab=VDD}
N 680 770 680 800 {lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 540 980 0 1 {name=M24
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 520 980 520 1010 {lab=VSS}
N 520 1010 520 1160 {lab=VSS}
N 410 980 410 1160 {lab=VSS}
N 410 1160 520 1160 {lab=VSS}
N 640 740 620 740 {lab=QB}
N 620 740 620 980 {lab=QB}
N 620 980 560 980 {lab=QB}
N 520 800 520 830 {lab=Q}
C {devices/lab_pin.sym} 410 1160 0 0 {name=l15 lab=VSS}
N 680 800 1000 800 {lab=Q}
N 1000 800 1260 800 {lab=Q}
N 1000 800 1000 600 {lab=Q}
N 1000 600 2300 600 {lab=Q}
C {devices/lab_pin.sym} 1280 680 0 0 {name=l16 lab=VDD}
N 1280 680 1320 680 {lab=VDD}
N 1320 680 1480 680 {lab=VDD}
N 1480 680 1640 680 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 740 0 0 {name=M25
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1320 680 1320 710 {lab=VDD}
N 1320 710 1320 740 {lab=VDD}
N 1320 770 1320 800 {lab=QB}
N 1320 800 1480 800 {lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1340 860 0 1 {name=M28
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1320 890 1320 950 {lab=QBS_1}
C {devices/lab_wire.sym} 1320 920 0 1 {name=lQBS1 lab=QBS_1}
N 1320 860 1210 860 {lab=VSS}
N 1210 860 1210 980 {lab=VSS}
N 1280 740 1260 740 {lab=Q}
N 1260 740 1260 800 {lab=Q}
N 1260 800 1260 810 {lab=Q}
N 1260 810 1380 810 {lab=Q}
N 1380 810 1380 860 {lab=Q}
N 1380 860 1360 860 {lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 1460 740 0 0 {name=M26
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1480 680 1480 710 {lab=VDD}
N 1480 710 1480 740 {lab=VDD}
N 1480 770 1480 800 {lab=QB}
N 1480 800 1640 800 {lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1340 980 0 1 {name=M29
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1320 1010 1320 1070 {lab=QBS_2}
C {devices/lab_wire.sym} 1320 1040 0 1 {name=lQBS2 lab=QBS_2}
N 1320 980 1210 980 {lab=VSS}
N 1210 980 1210 1100 {lab=VSS}
N 1440 740 1420 740 {lab=N3}
N 1420 740 1420 980 {lab=N3}
N 1420 980 1360 980 {lab=N3}
C {sky130_fd_pr/pfet_01v8.sym} 1620 740 0 0 {name=M27
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1640 680 1640 710 {lab=VDD}
N 1640 710 1640 740 {lab=VDD}
N 1640 770 1640 800 {lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1100 0 1 {name=M30
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1320 1100 1320 1130 {lab=VSS}
N 1320 1130 1320 1160 {lab=VSS}
N 1210 1100 1210 1160 {lab=VSS}
N 1210 1160 1320 1160 {lab=VSS}
N 1600 740 1580 740 {lab=CLRB}
N 1580 740 1580 1100 {lab=CLRB}
N 1580 1100 1360 1100 {lab=CLRB}
N 1320 800 1320 830 {lab=QB}
C {devices/lab_pin.sym} 1210 1160 0 0 {name=l17 lab=VSS}
N 1580 1100 1580 1120 {lab=CLRB}
C {devices/lab_pin.sym} 1580 1120 0 1 {name=l18 lab=CLRB}
N 1640 800 1760 800 {lab=QB}
N 1760 800 1760 1240 {lab=QB}
N 1760 1240 620 1240 {lab=QB}
N 620 1240 620 980 {lab=QB}
C {devices/lab_wire.sym} 1200 1240 0 0 {name=l19 lab=QB}
N 1600 0 1600 540 {lab=N3}
N 1600 540 2100 540 {lab=N3}
N 2100 540 2100 1200 {lab=N3}
N 2100 1200 1420 1200 {lab=N3}
N 1420 1200 1420 980 {lab=N3}
