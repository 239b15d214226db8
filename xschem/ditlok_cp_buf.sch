v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_cp_buf.sch -- unity-gain buffer for the dump node
* ---------------------------------------------------------------------------} -140 -480 0 0 0.35 0.35 {}
C {devices/ipin.sym} -80 -40 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 160 -40 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 1040 0 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} 40 120 0 0 {name=p4 lab=TB}
C {devices/ipin.sym} 540 -270 0 0 {name=p5 lab=PG}
C {devices/iopin.sym} -140 -360 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -140 220 0 1 {name=p7 lab=VSS}
T {NMOS input half} -40 250 0 0 0.25 0.25 {}
T {PMOS input half} 440 250 0 0 0.25 0.25 {}

N -140 -360 620 -360 {lab=VDD}
N -140 220 960 220 {lab=VSS}

N 0 -360 0 -300 {lab=VDD}
N 240 -360 240 -300 {lab=VDD}
N 40 -270 80 -270 {lab=BL}
N 80 -270 200 -270 {lab=BL}
N 80 -270 80 -210 {lab=BL}
N 0 -210 80 -210 {lab=BL}
N 0 -240 0 -210 {lab=BL}
N 0 -210 0 -70 {lab=BL}
N -80 -40 -40 -40 {lab=INP}
N 160 -40 200 -40 {lab=INN}
N 240 -240 240 -90 {lab=OUT}
N 240 -90 240 -70 {lab=OUT}
N 0 -10 0 30 {lab=TAIL}
N 0 30 120 30 {lab=TAIL}
N 120 30 240 30 {lab=TAIL}
N 240 -10 240 30 {lab=TAIL}
N 120 30 120 90 {lab=TAIL}
N 40 120 80 120 {lab=TB}
N 120 150 120 220 {lab=VSS}
C {devices/lab_wire.sym} 0 -150 0 0 {name=l1 sig_type=std_logic lab=BL text_size_0=0.2}
C {devices/lab_wire.sym} 60 30 0 0 {name=l2 sig_type=std_logic lab=TAIL text_size_0=0.2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -270 0 1 {name=ML1
L=2
W=16
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l3 sig_type=std_logic lab=VDD text_size_0=0.2}
T {LVT keeps BL high at ss,
small so the mirror pole
sits well above the unity gain} -8 -238 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -270 0 0 {name=ML2
L=2
W=16
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 240 -270 0 1 {name=l4 sig_type=std_logic lab=VDD text_size_0=0.2}
T {copy of ML1} 248 -238 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -40 0 0 {name=MI1
L=3
W=60
nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 0 -40 0 1 {name=l5 sig_type=std_logic lab=VSS text_size_0=0.2}
T {LVT and wide, works down to
0.55 V at ss, L 3 for gain} 8 -8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -40 0 0 {name=MI2
L=3
W=60
nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 240 -40 0 1 {name=l6 sig_type=std_logic lab=VSS text_size_0=0.2}
T {copy of MI1, own instance} 248 -8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MT
L=4
W=80
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 120 0 1 {name=l7 sig_type=std_logic lab=VSS text_size_0=0.2}
T {20 uA, eight times the TB diode} 128 152 0 0 0.2 0.2 {}

N 620 -360 620 -300 {lab=VDD}
N 540 -270 580 -270 {lab=PG}
N 620 -240 620 -200 {lab=PTAIL}
N 480 -200 620 -200 {lab=PTAIL}
N 620 -200 760 -200 {lab=PTAIL}
N 480 -200 480 -170 {lab=PTAIL}
N 760 -200 760 -170 {lab=PTAIL}
N 240 -90 480 -90 {lab=OUT}
N 480 -110 480 -90 {lab=OUT}
N 480 -90 480 0 {lab=OUT}
N 480 0 480 70 {lab=OUT}
N 760 -110 760 40 {lab=BN}
N 760 40 760 70 {lab=BN}
N 520 100 700 100 {lab=BN}
N 700 100 720 100 {lab=BN}
N 700 40 700 100 {lab=BN}
N 700 40 760 40 {lab=BN}
N 480 130 480 220 {lab=VSS}
N 760 130 760 220 {lab=VSS}
N 480 0 960 0 {lab=OUT}
N 960 0 1040 0 {lab=OUT}
N 960 0 960 30 {lab=OUT}
N 960 90 960 220 {lab=VSS}
C {devices/lab_wire.sym} 560 -200 0 0 {name=l8 sig_type=std_logic lab=PTAIL text_size_0=0.2}
C {devices/lab_wire.sym} 760 -50 0 0 {name=l9 sig_type=std_logic lab=BN text_size_0=0.2}
C {sky130_fd_pr/pfet_01v8.sym} 600 -270 0 0 {name=MTP
L=4
W=160
nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l10 sig_type=std_logic lab=VDD text_size_0=0.2}
T {20 uA, four times the
pump's source} 628 -238 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -140 0 0 {name=MIP2
L=2
W=20
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 440 -140 0 0 {name=l11 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 480 -140 0 1 {name=l12 sig_type=std_logic lab=VDD text_size_0=0.2}
T {copy of MIP1, own instance} 488 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -140 0 0 {name=MIP1
L=2
W=20
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 720 -140 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 760 -140 0 1 {name=l14 sig_type=std_logic lab=VDD text_size_0=0.2}
T {LVT, works up to 1.0 V
at ss, so the two halves
overlap over the window} 768 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 1 {name=MLN2
L=2
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 480 100 0 0 {name=l15 sig_type=std_logic lab=VSS text_size_0=0.2}
T {copy of MLN1} 472 132 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 100 0 0 {name=MLN1
L=2
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 760 100 0 1 {name=l16 sig_type=std_logic lab=VSS text_size_0=0.2}
T {LVT mirror, pole well
above the unity gain} 768 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 60 0 0 {name=CC model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
T {1.5 pF, phase margin near 70
degrees with the lightest load} 968 92 0 0 0.2 0.2 {}
