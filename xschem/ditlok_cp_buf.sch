v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_cp_buf.sch -- unity-gain buffer for the dump node
* ---------------------------------------------------------------------------
* typed out by xschem/gen/cp_lf.tcl; edit that script, not this file} -400 -1300 0 0 0.35 0.35 {}
C {devices/ipin.sym} -400 -1000 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -960 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -400 -920 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=TB}
C {devices/ipin.sym} -400 -840 0 0 {name=p5 lab=PG}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -760 0 0 {name=p7 lab=VSS}
T {NMOS input half} 0 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=ML1
L=2
W=16
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l8 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l9 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {LVT keeps BL high at ss, small so the
mirror pole sits well above the unity gain} -60 -352 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=ML2
L=2
W=16
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l12 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l13 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {copy of ML1} 340 -352 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MI1
L=3
W=60
nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l16 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l17 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l18 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {LVT and wide, works down to 0.55 V at ss,
L 3 um for gain} -60 -52 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MI2
L=3
W=60
nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l20 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l21 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l22 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {copy of MI1, own instance} 340 -52 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MT
L=4
W=80
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l24 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 200 0 0 {name=l25 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 220 230 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {20 uA, eight times the TB diode} 140 248 0 0 0.16 0.16 {}
T {PMOS input half} 1000 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MTP
L=4
W=160
nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l28 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l29 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {20 uA, four times the pump's source} 1140 -352 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=MIP1
L=2
W=20
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l32 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l33 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l34 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {LVT, works up to 1.0 V at ss, so the
two halves overlap over the window} 940 -52 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -100 0 0 {name=MIP2
L=2
W=20
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l36 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l37 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l38 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {copy of MIP1, own instance} 1340 -52 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MLN1
L=2
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l40 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 980 200 0 0 {name=l41 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {LVT mirror, pole well above the unity gain} 940 248 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MLN2
L=2
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l44 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l45 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {copy of MLN1} 1340 248 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -100 0 0 {name=CC model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -130 0 0 {name=l48 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1800 -70 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {1.5 pF, phase margin near 70 degrees
with the lightest load} 1740 -52 0 0 0.16 0.16 {}
