v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_lf.sch -- loop filter with T-switch hold
* ---------------------------------------------------------------------------} -320 -500 0 0 0.35 0.35 {}
C {devices/iopin.sym} 1880 0 0 0 {name=p1 lab=VCTRL}
C {devices/ipin.sym} -320 280 0 0 {name=p2 lab=VCAL}
C {devices/ipin.sym} -320 -250 0 0 {name=p3 lab=VTRK}
C {devices/ipin.sym} -320 -370 0 0 {name=p4 lab=CAL}
C {devices/ipin.sym} -320 -340 0 0 {name=p5 lab=CALB}
C {devices/iopin.sym} -320 -310 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} 860 720 0 1 {name=p7 lab=VSS}
T {T-switch, VCAL to VCTRL} 440 -220 0 0 0.25 0.25 {}
T {T-switch, VCAL to NC1} 440 340 0 0 0.25 0.25 {}
T {Filter} 860 -100 0 0 0.25 0.25 {}

N -320 -250 -260 -250 {lab=VTRK}
N -260 -250 260 -250 {lab=VTRK}
N -260 -250 -260 -220 {lab=VTRK}
N -320 280 -260 280 {lab=VCAL}
N -260 280 -120 280 {lab=VCAL}
N -260 280 -260 310 {lab=VCAL}
N -120 0 -120 280 {lab=VCAL}
N -120 280 -120 560 {lab=VCAL}
C {devices/capa.sym} -260 -190 0 0 {name=CW1
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -260 -160 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {wire load estimate} -252 -148 0 0 0.2 0.2 {}
C {devices/capa.sym} -260 340 0 0 {name=CW2
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -260 370 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {wire load estimate} -252 382 0 0 0.2 0.2 {}

N -120 0 20 0 {lab=VCAL}
N 20 -30 20 0 {lab=VCAL}
N 20 0 20 30 {lab=VCAL}
N 20 -90 20 -130 {lab=MA}
N 20 -130 260 -130 {lab=MA}
N 20 90 20 130 {lab=MA}
N 20 130 260 130 {lab=MA}
N 260 -150 260 -130 {lab=MA}
N 260 -130 260 0 {lab=MA}
N 260 0 260 130 {lab=MA}
N 260 130 260 150 {lab=MA}
N 260 0 420 0 {lab=MA}
N 260 -250 260 -210 {lab=VTRK}
N 260 210 260 350 {lab=VTRK}
C {devices/lab_wire.sym} 260 300 0 0 {name=l32 sig_type=std_logic lab=VTRK text_size_0=0.2}
N 420 -30 420 0 {lab=MA}
N 420 0 420 30 {lab=MA}
N 420 -90 420 -130 {lab=VCTRL}
N 420 -130 660 -130 {lab=VCTRL}
N 420 90 420 130 {lab=VCTRL}
N 420 130 660 130 {lab=VCTRL}
N 660 -130 660 0 {lab=VCTRL}
N 660 0 660 130 {lab=VCTRL}
C {devices/lab_wire.sym} 200 -130 0 0 {name=l3 sig_type=std_logic lab=MA text_size_0=0.2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MPA1
L=0.35
W=32
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l4 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l5 sig_type=std_logic lab=VDD text_size_0=0.2}
T {32 um LVT, carries the slew down
from 1.15 V, L 0.35 is the shortest
LVT PMOS with a model} 28 -28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MNA1
L=0.15
W=40
nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 20 60 0 1 {name=l7 sig_type=std_logic lab=VSS text_size_0=0.2}
T {40 um LVT, T-switch near 0.5 k at ss
and 0.8 V, settles 50 pF well in 250 ns} 28 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -180 0 0 {name=MPAT
L=0.35
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l8 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 260 -180 0 1 {name=l9 sig_type=std_logic lab=VDD text_size_0=0.2}
T {smallest LVT} 268 -148 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 180 0 0 {name=MNAT
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 180 0 0 {name=l10 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 260 180 0 1 {name=l11 sig_type=std_logic lab=VSS text_size_0=0.2}
T {smallest LVT with a model, ties
the middle node to VTRK while open} 268 212 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=MPA2
L=0.35
W=32
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l12 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l13 sig_type=std_logic lab=VDD text_size_0=0.2}
T {copy of MPA1} 428 -28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 60 0 0 {name=MNA2
L=0.15
W=40
nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 60 0 0 {name=l14 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 420 60 0 1 {name=l15 sig_type=std_logic lab=VSS text_size_0=0.2}
T {copy of MNA1} 428 92 0 0 0.2 0.2 {}

N -120 560 20 560 {lab=VCAL}
N 20 530 20 560 {lab=VCAL}
N 20 560 20 590 {lab=VCAL}
N 20 470 20 430 {lab=MB}
N 20 430 260 430 {lab=MB}
N 20 650 20 690 {lab=MB}
N 20 690 260 690 {lab=MB}
N 260 410 260 430 {lab=MB}
N 260 430 260 560 {lab=MB}
N 260 560 260 690 {lab=MB}
N 260 690 260 710 {lab=MB}
N 260 560 420 560 {lab=MB}
N 260 770 260 800 {lab=VTRK}
N 420 530 420 560 {lab=MB}
N 420 560 420 590 {lab=MB}
N 420 470 420 430 {lab=NC1}
N 420 430 660 430 {lab=NC1}
N 420 650 420 690 {lab=NC1}
N 420 690 660 690 {lab=NC1}
N 660 430 660 560 {lab=NC1}
N 660 560 660 690 {lab=NC1}
C {devices/lab_wire.sym} 200 430 0 0 {name=l16 sig_type=std_logic lab=MB text_size_0=0.2}
C {devices/lab_pin.sym} 260 800 0 0 {name=l17 sig_type=std_logic lab=VTRK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MPB1
L=0.35
W=32
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 20 500 0 1 {name=l19 sig_type=std_logic lab=VDD text_size_0=0.2}
T {copy of MPA1} 28 532 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 620 0 0 {name=MNB1
L=0.15
W=40
nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -20 620 0 0 {name=l20 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 20 620 0 1 {name=l21 sig_type=std_logic lab=VSS text_size_0=0.2}
T {copy of MNA1} 28 652 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 380 0 0 {name=MPBT
L=0.35
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 380 0 0 {name=l22 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 260 380 0 1 {name=l23 sig_type=std_logic lab=VDD text_size_0=0.2}
T {copy of MPAT} 268 412 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 740 0 0 {name=MNBT
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 740 0 0 {name=l24 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 260 740 0 1 {name=l25 sig_type=std_logic lab=VSS text_size_0=0.2}
T {copy of MNAT} 268 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MPB2
L=0.35
W=32
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 500 0 0 {name=l26 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 420 500 0 1 {name=l27 sig_type=std_logic lab=VDD text_size_0=0.2}
T {copy of MPA1} 428 532 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 620 0 0 {name=MNB2
L=0.15
W=40
nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 620 0 0 {name=l28 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 420 620 0 1 {name=l29 sig_type=std_logic lab=VSS text_size_0=0.2}
T {copy of MNA1} 428 652 0 0 0.2 0.2 {}

N 660 0 820 0 {lab=VCTRL}
N 820 0 1650 0 {lab=VCTRL}
N 1650 0 1780 0 {lab=VCTRL}
N 1780 0 1880 0 {lab=VCTRL}
N 820 0 820 30 {lab=VCTRL}
N 820 90 820 560 {lab=NC1}
N 660 560 820 560 {lab=NC1}
N 820 560 900 560 {lab=NC1}
N 900 560 1090 560 {lab=NC1}
N 1090 560 1280 560 {lab=NC1}
N 1280 560 1470 560 {lab=NC1}
N 900 560 900 590 {lab=NC1}
N 1090 560 1090 590 {lab=NC1}
N 1280 560 1280 590 {lab=NC1}
N 1470 560 1470 590 {lab=NC1}
N 860 720 900 720 {lab=VSS}
N 900 720 1090 720 {lab=VSS}
N 1090 720 1280 720 {lab=VSS}
N 1280 720 1470 720 {lab=VSS}
N 1470 720 1650 720 {lab=VSS}
N 1650 720 1780 720 {lab=VSS}
N 900 650 900 720 {lab=VSS}
N 1090 650 1090 720 {lab=VSS}
N 1280 650 1280 720 {lab=VSS}
N 1470 650 1470 720 {lab=VSS}
N 1650 0 1650 30 {lab=VCTRL}
N 1650 90 1650 720 {lab=VSS}
N 1780 0 1780 30 {lab=VCTRL}
N 1780 90 1780 720 {lab=VSS}
C {devices/lab_wire.sym} 760 560 0 0 {name=l30 sig_type=std_logic lab=NC1 text_size_0=0.2}
C {sky130_fd_pr/res_high_po_0p69.sym} 820 60 0 0 {name=R1
L=90.4
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 60 0 0 {name=l31 sig_type=std_logic lab=VSS text_size_0=0.2}
T {43 k at typical, zero near
82 kHz, Ip R1 near 0.22 V} 828 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 620 0 0 {name=C1A model=cap_mim_m3_1 W=74.85 L=74.85 MF=1 spiceprefix=X}
T {C1 is four 11.25 pF
plates, 45 pF in all} 908 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1090 620 0 0 {name=C1B model=cap_mim_m3_1 W=74.85 L=74.85 MF=1 spiceprefix=X}
T {quarter of C1} 1098 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 620 0 0 {name=C1C model=cap_mim_m3_1 W=74.85 L=74.85 MF=1 spiceprefix=X}
T {quarter of C1} 1288 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1470 620 0 0 {name=C1D model=cap_mim_m3_1 W=74.85 L=74.85 MF=1 spiceprefix=X}
T {quarter of C1} 1478 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 60 0 0 {name=C2 model=cap_mim_m3_1 W=43.2 L=43.2 MF=1 spiceprefix=X}
T {3.8 pF, C1/12, phase
peak of 59 degrees} 1658 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1780 60 0 0 {name=CW3
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
T {wire load
estimate} 1788 84 0 0 0.2 0.2 {}
