v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_lf.sch -- loop filter with T-switch hold
* ---------------------------------------------------------------------------
* typed out by xschem/gen/cp_lf.tcl; edit that script, not this file} -400 -1300 0 0 0.35 0.35 {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VCTRL}
C {devices/ipin.sym} -400 -960 0 0 {name=p2 lab=VCAL}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=VTRK}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=CAL}
C {devices/ipin.sym} -400 -840 0 0 {name=p5 lab=CALB}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -760 0 0 {name=p7 lab=VSS}
T {Filter} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R1
L=90.4
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l8 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l9 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {43 k at typical, zero near 82 kHz,
Ip R1 near 0.22 V} -60 48 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1A model=cap_mim_m3_1 W=74.85 L=74.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l11 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {C1 is four 11.25 pF plates,
45 pF in all} 240 48 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 0 0 0 {name=C1B model=cap_mim_m3_1 W=74.85 L=74.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -30 0 0 {name=l13 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 550 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {quarter of C1} 490 48 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1C model=cap_mim_m3_1 W=74.85 L=74.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {quarter of C1} 740 48 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 0 0 0 {name=C1D model=cap_mim_m3_1 W=74.85 L=74.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -30 0 0 {name=l17 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 1050 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {quarter of C1} 990 48 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C2 model=cap_mim_m3_1 W=43.2 L=43.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l19 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {3.7 pF, C1/12, phase peak of 59 degrees} 1340 48 0 0 0.16 0.16 {}
T {T-switch VCAL to VCTRL} 0 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MNA1
L=0.15
W=40
nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l21 sig_type=std_logic lab=VCAL}
C {devices/lab_pin.sym} -20 500 0 0 {name=l22 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 20 530 0 1 {name=l23 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} 20 500 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {40 um LVT, T-switch near 0.5 k at ss
and 0.8 V, settles 50 pF well in 250 ns} -60 548 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MPA1
L=0.35
W=32
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 1 {name=l25 sig_type=std_logic lab=VCAL}
C {devices/lab_pin.sym} 380 500 0 0 {name=l26 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 420 470 0 1 {name=l27 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} 420 500 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {32 um LVT, carries the slew
down from 1.15 V} 340 548 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MNA2
L=0.15
W=40
nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l29 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} 780 500 0 0 {name=l30 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 820 530 0 1 {name=l31 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 820 500 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {copy of MNA1} 740 548 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MPA2
L=0.35
W=32
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l33 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l34 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l35 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {copy of MPA1} 1140 548 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 500 0 0 {name=MNAT
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l37 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l38 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l39 sig_type=std_logic lab=VTRK}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {smallest LVT with a model, ties the
middle node to VTRK while open} 1540 548 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 500 0 0 {name=MPAT
L=0.35
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l41 sig_type=std_logic lab=MA}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l42 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l43 sig_type=std_logic lab=VTRK}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {smallest LVT} 1940 548 0 0 0.16 0.16 {}
T {T-switch VCAL to NC1} 0 850 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MNB1
L=0.15
W=40
nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l45 sig_type=std_logic lab=VCAL}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l46 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l47 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {copy of MNA1} -60 1048 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MPB1
L=0.35
W=32
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l49 sig_type=std_logic lab=VCAL}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l50 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 420 970 0 1 {name=l51 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {copy of MPA1} 340 1048 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=MNB2
L=0.15
W=40
nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l53 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l54 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l55 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {copy of MNA1} 740 1048 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=MPB2
L=0.35
W=32
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l57 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l58 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l59 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {copy of MPA1} 1140 1048 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1000 0 0 {name=MNBT
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l61 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l62 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l63 sig_type=std_logic lab=VTRK}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {copy of MNAT} 1540 1048 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1000 0 0 {name=MPBT
L=0.35
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l65 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l66 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l67 sig_type=std_logic lab=VTRK}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {copy of MPAT} 1940 1048 0 0 0.16 0.16 {}
T {Wire loads} 1800 -100 0 0 0.3 0.3 {}
C {devices/capa.sym} 1800 0 0 0 {name=CW1
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l69 sig_type=std_logic lab=VTRK}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {wire load estimate} 1740 48 0 0 0.16 0.16 {}
C {devices/capa.sym} 2000 0 0 0 {name=CW2
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l71 sig_type=std_logic lab=VCAL}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {wire load estimate} 1940 48 0 0 0.16 0.16 {}
C {devices/capa.sym} 2200 0 0 0 {name=CW3
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l73 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {wire load estimate} 2140 48 0 0 0.16 0.16 {}
