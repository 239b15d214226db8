v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_pfd.sch -- tri-state phase-frequency detector
* ---------------------------------------------------------------------------} 0 -560 0 0 0.35 0.35 {}
C {devices/ipin.sym} 0 -230 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} 0 70 0 0 {name=p2 lab=FB}
C {devices/ipin.sym} 0 800 0 0 {name=p3 lab=RSTB}
C {devices/opin.sym} 2300 -230 0 0 {name=p4 lab=UP}
C {devices/opin.sym} 2300 -150 0 0 {name=p5 lab=UPB}
C {devices/opin.sym} 2300 70 0 0 {name=p6 lab=DN}
C {devices/opin.sym} 2300 150 0 0 {name=p7 lab=DNB}
C {devices/iopin.sym} 0 -400 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} 0 -360 0 1 {name=p9 lab=VSS}
T {Reset path: NAND of both Q, four inverters of delay, then gated with RSTB.
The loop sets the least UP and DN pulse, about 0.55 ns at tt.} 0 -470 0 0 0.2 0.2 {}
C {ditlok_pfd_dff.sym} 300 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l2 lab=VSS}
T {REF flip-flop} 245 -120 0 0 0.2 0.2 {}
C {ditlok_pfd_dff.sym} 300 100 0 0 {name=x2}
C {devices/lab_pin.sym} 220 110 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 130 0 0 {name=l4 lab=VSS}
T {FB flip-flop} 245 180 0 0 0.2 0.2 {}
C {ditlok_pfd_out.sym} 1800 -210 0 0 {name=x3}
C {devices/lab_pin.sym} 1720 -210 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 1720 -190 0 0 {name=l6 lab=VSS}
T {UP driver} 1745 -140 0 0 0.2 0.2 {}
C {ditlok_pfd_out.sym} 1800 90 0 0 {name=x4}
C {devices/lab_pin.sym} 1720 90 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 1720 110 0 0 {name=l8 lab=VSS}
T {DN driver} 1745 160 0 0 0.2 0.2 {}
N 0 -230 220 -230 {lab=REF}
N 0 70 220 70 {lab=FB}
N 380 -230 600 -230 {lab=QU}
N 600 -230 1720 -230 {lab=QU}
C {devices/lab_wire.sym} 500 -230 0 0 {name=l9 lab=QU}
N 380 70 520 70 {lab=QD}
N 520 70 1720 70 {lab=QD}
C {devices/lab_wire.sym} 470 70 0 0 {name=l10 lab=QD}
N 600 -230 600 500 {lab=QU}
N 600 500 660 500 {lab=QU}
N 520 70 520 780 {lab=QD}
N 520 780 820 780 {lab=QD}
N 820 780 820 680 {lab=QD}
N 1880 -230 2100 -230 {lab=UP}
N 2100 -230 2300 -230 {lab=UP}
N 1880 -210 1920 -210 {lab=UPB}
N 1920 -210 1920 -150 {lab=UPB}
N 1920 -150 2100 -150 {lab=UPB}
N 2100 -150 2300 -150 {lab=UPB}
N 1880 70 2100 70 {lab=DN}
N 2100 70 2300 70 {lab=DN}
N 1880 90 1920 90 {lab=DNB}
N 1920 90 1920 150 {lab=DNB}
N 1920 150 2100 150 {lab=DNB}
N 2100 150 2300 150 {lab=DNB}
C {devices/capa.sym} 2100 -260 2 0 {name=CW1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 -290 0 0 {name=l11 lab=VSS}
C {devices/capa.sym} 2100 -120 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 -90 0 0 {name=l12 lab=VSS}
C {devices/capa.sym} 2100 40 2 0 {name=CW3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 10 0 0 {name=l13 lab=VSS}
C {devices/capa.sym} 2100 180 0 0 {name=CW4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 210 0 0 {name=l14 lab=VSS}
T {CW1 to CW4: wire load
estimates towards the pump.} 2160 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 380 0 0 {name=l15 lab=VDD}
N 640 380 720 380 {lab=VDD}
N 720 380 880 380 {lab=VDD}
N 880 380 1060 380 {lab=VDD}
N 1060 380 1300 380 {lab=VDD}
N 1300 380 1540 380 {lab=VDD}
N 1540 380 1780 380 {lab=VDD}
N 1780 380 2060 380 {lab=VDD}
N 2060 380 2220 380 {lab=VDD}
N 2220 380 2340 380 {lab=VDD}
C {devices/lab_pin.sym} 610 740 0 0 {name=l16 lab=VSS}
N 720 740 1060 740 {lab=VSS}
N 1060 740 1300 740 {lab=VSS}
N 1300 740 1540 740 {lab=VSS}
N 1540 740 1780 740 {lab=VSS}
N 1780 740 1950 740 {lab=VSS}
N 1950 740 2060 740 {lab=VSS}
N 2060 740 2340 740 {lab=VSS}
T {Minimum size.} 620 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 440 0 0 {name=M1
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 720 380 720 410 {lab=VDD}
N 720 410 720 440 {lab=VDD}
N 720 470 720 500 {lab=BOTHB}
N 720 500 880 500 {lab=BOTHB}
C {sky130_fd_pr/nfet_01v8.sym} 740 560 0 1 {name=M3
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 720 590 720 650 {lab=BOTHS_1}
C {devices/lab_wire.sym} 720 620 0 1 {name=lBOTHS1 lab=BOTHS_1}
N 720 560 610 560 {lab=VSS}
N 610 560 610 680 {lab=VSS}
N 680 440 660 440 {lab=QU}
N 660 440 660 500 {lab=QU}
N 660 500 660 510 {lab=QU}
N 660 510 780 510 {lab=QU}
N 780 510 780 560 {lab=QU}
N 780 560 760 560 {lab=QU}
C {sky130_fd_pr/pfet_01v8.sym} 860 440 0 0 {name=M2
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 880 380 880 410 {lab=VDD}
N 880 410 880 440 {lab=VDD}
N 880 470 880 500 {lab=BOTHB}
C {sky130_fd_pr/nfet_01v8.sym} 740 680 0 1 {name=M4
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 720 680 720 710 {lab=VSS}
N 720 710 720 740 {lab=VSS}
N 610 680 610 740 {lab=VSS}
N 610 740 720 740 {lab=VSS}
N 840 440 820 440 {lab=QD}
N 820 440 820 680 {lab=QD}
N 820 680 760 680 {lab=QD}
N 720 500 720 530 {lab=BOTHB}
N 880 500 1000 500 {lab=BOTHB}
C {devices/lab_wire.sym} 960 500 0 0 {name=l17 lab=BOTHB}
T {Reset delay stages, 2:1 for even edges.} 1000 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=M5
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 560 0 0 {name=M6
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1020 440 1000 440 {lab=BOTHB}
N 1000 440 1000 500 {lab=BOTHB}
N 1000 500 1000 560 {lab=BOTHB}
N 1000 560 1020 560 {lab=BOTHB}
N 1060 380 1060 410 {lab=VDD}
N 1060 410 1060 440 {lab=VDD}
N 1060 470 1060 500 {lab=DLY1}
N 1060 500 1060 530 {lab=DLY1}
N 1060 560 1060 590 {lab=VSS}
N 1060 590 1060 740 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 440 0 0 {name=M7
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 560 0 0 {name=M8
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1260 440 1240 440 {lab=DLY1}
N 1240 440 1240 500 {lab=DLY1}
N 1240 500 1240 560 {lab=DLY1}
N 1240 560 1260 560 {lab=DLY1}
N 1300 380 1300 410 {lab=VDD}
N 1300 410 1300 440 {lab=VDD}
N 1300 470 1300 500 {lab=DLY2}
N 1300 500 1300 530 {lab=DLY2}
N 1300 560 1300 590 {lab=VSS}
N 1300 590 1300 740 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1520 440 0 0 {name=M9
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 560 0 0 {name=M10
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1500 440 1480 440 {lab=DLY2}
N 1480 440 1480 500 {lab=DLY2}
N 1480 500 1480 560 {lab=DLY2}
N 1480 560 1500 560 {lab=DLY2}
N 1540 380 1540 410 {lab=VDD}
N 1540 410 1540 440 {lab=VDD}
N 1540 470 1540 500 {lab=DLY3}
N 1540 500 1540 530 {lab=DLY3}
N 1540 560 1540 590 {lab=VSS}
N 1540 590 1540 740 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 440 0 0 {name=M11
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 560 0 0 {name=M12
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1740 440 1720 440 {lab=DLY3}
N 1720 440 1720 500 {lab=DLY3}
N 1720 500 1720 560 {lab=DLY3}
N 1720 560 1740 560 {lab=DLY3}
N 1780 380 1780 410 {lab=VDD}
N 1780 410 1780 440 {lab=VDD}
N 1780 470 1780 500 {lab=DLY4}
N 1780 500 1780 530 {lab=DLY4}
N 1780 560 1780 590 {lab=VSS}
N 1780 590 1780 740 {lab=VSS}
N 1060 500 1240 500 {lab=DLY1}
C {devices/lab_wire.sym} 1210 500 0 0 {name=l18 lab=DLY1}
N 1300 500 1480 500 {lab=DLY2}
C {devices/lab_wire.sym} 1450 500 0 0 {name=l19 lab=DLY2}
N 1540 500 1720 500 {lab=DLY3}
C {devices/lab_wire.sym} 1690 500 0 0 {name=l20 lab=DLY3}
N 1780 500 2000 500 {lab=DLY4}
C {devices/lab_wire.sym} 1970 500 0 0 {name=l21 lab=DLY4}
T {Minimum size.} 2000 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 440 0 0 {name=M13
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 2060 380 2060 410 {lab=VDD}
N 2060 410 2060 440 {lab=VDD}
N 2060 470 2060 500 {lab=CLR}
N 2060 500 2220 500 {lab=CLR}
C {sky130_fd_pr/nfet_01v8.sym} 2080 560 0 1 {name=M15
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 2060 590 2060 650 {lab=CLRS_1}
C {devices/lab_wire.sym} 2060 620 0 1 {name=lCLRS1 lab=CLRS_1}
N 2060 560 1950 560 {lab=VSS}
N 1950 560 1950 680 {lab=VSS}
N 2020 440 2000 440 {lab=DLY4}
N 2000 440 2000 500 {lab=DLY4}
N 2000 500 2000 510 {lab=DLY4}
N 2000 510 2120 510 {lab=DLY4}
N 2120 510 2120 560 {lab=DLY4}
N 2120 560 2100 560 {lab=DLY4}
C {sky130_fd_pr/pfet_01v8.sym} 2200 440 0 0 {name=M14
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 2220 380 2220 410 {lab=VDD}
N 2220 410 2220 440 {lab=VDD}
N 2220 470 2220 500 {lab=CLR}
C {sky130_fd_pr/nfet_01v8.sym} 2080 680 0 1 {name=M16
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 2060 680 2060 710 {lab=VSS}
N 2060 710 2060 740 {lab=VSS}
N 1950 680 1950 740 {lab=VSS}
N 1950 740 2060 740 {lab=VSS}
N 2180 440 2160 440 {lab=RSTB}
N 2160 440 2160 680 {lab=RSTB}
N 2160 680 2100 680 {lab=RSTB}
N 2060 500 2060 530 {lab=CLR}
N 2220 500 2280 500 {lab=CLR}
C {devices/lab_wire.sym} 2275 500 0 0 {name=l23 lab=CLR}
C {sky130_fd_pr/pfet_01v8.sym} 2320 440 0 0 {name=M17
L=0.15
W=1.68
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2320 560 0 0 {name=M18
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 2300 440 2280 440 {lab=CLR}
N 2280 440 2280 500 {lab=CLR}
N 2280 500 2280 560 {lab=CLR}
N 2280 560 2300 560 {lab=CLR}
N 2340 380 2340 410 {lab=VDD}
N 2340 410 2340 440 {lab=VDD}
N 2340 470 2340 500 {lab=CLRB}
N 2340 500 2340 530 {lab=CLRB}
N 2340 560 2340 590 {lab=VSS}
N 2340 590 2340 740 {lab=VSS}
T {Drives six flip-flop
inputs.} 2420 330 0 0 0.2 0.2 {}
N 0 800 2160 800 {lab=RSTB}
N 2160 800 2160 680 {lab=RSTB}
N 2340 500 2400 500 {lab=CLRB}
N 2400 500 2400 840 {lab=CLRB}
N 2400 840 180 840 {lab=CLRB}
N 180 840 180 90 {lab=CLRB}
N 180 90 180 -210 {lab=CLRB}
N 180 90 220 90 {lab=CLRB}
N 180 -210 220 -210 {lab=CLRB}
C {devices/lab_wire.sym} 2300 840 0 0 {name=l22 lab=CLRB}
