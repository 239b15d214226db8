v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_vco_reg.sch -- ring supply regulator, VREG at 5/3 of VCAL
* ---------------------------------------------------------------------------} -100 -600 0 0 0.35 0.35 {}
C {devices/ipin.sym} 400 -100 0 1 {name=p1 lab=VCAL}
C {devices/opin.sym} 1060 -140 0 0 {name=p2 lab=VREG}
C {devices/ipin.sym} 1260 -360 0 0 {name=p3 lab=VRS}
C {devices/ipin.sym} -40 60 0 0 {name=p4 lab=NBIAS}
C {devices/iopin.sym} -100 -400 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -100 300 0 1 {name=p6 lab=VSS}

N -100 -400 100 -400 {lab=VDD}
N 100 -400 300 -400 {lab=VDD}
N 300 -400 880 -400 {lab=VDD}
N -100 300 200 300 {lab=VSS}
N 200 300 1000 300 {lab=VSS}
N 1000 300 1320 300 {lab=VSS}
N 1320 300 1340 300 {lab=VSS}

T {---- Error amplifier ------------------------------} -100 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -300 0 1 {name=MLB
L=1
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 100 -400 100 -330 {lab=VDD}
N 100 -330 100 -300 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -300 0 0 {name=MLA
L=1
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 300 -400 300 -330 {lab=VDD}
N 300 -330 300 -300 {lab=VDD}
N 140 -300 200 -300 {lab=DB}
N 200 -300 260 -300 {lab=DB}
N 200 -300 200 -240 {lab=DB}
N 200 -240 100 -240 {lab=DB}
N 100 -270 100 -240 {lab=DB}
N 100 -240 100 -130 {lab=DB}
C {devices/lab_wire.sym} 100 -180 0 1 {name=l1 sig_type=std_logic lab=DB}
T {Mirror load. GP is taken on the VCAL
side, so a rise of VCAL pulls GP down
and VREG up.} 340 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -100 0 0 {name=MB
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l2 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l3 sig_type=std_logic lab=VSS text_size_0=0.2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -100 0 1 {name=MA
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l4 sig_type=std_logic lab=VSS text_size_0=0.2}
N 340 -100 400 -100 {lab=VCAL}
N 300 -270 300 -200 {lab=GP}
N 300 -200 300 -130 {lab=GP}
T {Low-threshold pair, so the tail keeps
its headroom with both inputs at 0.8 V.} 330 -45 0 0 0.2 0.2 {}
N 100 -70 100 0 {lab=TA}
N 100 0 200 0 {lab=TA}
N 200 0 300 0 {lab=TA}
N 300 0 300 -70 {lab=TA}
N 200 0 200 30 {lab=TA}
C {devices/lab_wire.sym} 150 0 0 0 {name=l5 sig_type=std_logic lab=TA}
C {sky130_fd_pr/nfet_01v8.sym} 180 60 0 0 {name=MT
L=2
W=1
nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N -40 60 160 60 {lab=NBIAS}
N 200 60 200 90 {lab=VSS}
N 200 90 200 300 {lab=VSS}
T {Tail, two units of the NBIAS
diode (2/9 of IBASE).} 330 45 0 0 0.2 0.2 {}

T {---- Pass device and compensation -------} 560 -500 0 0 0.3 0.3 {}
N 300 -200 600 -200 {lab=GP}
N 600 -200 840 -200 {lab=GP}
C {devices/lab_wire.sym} 480 -200 0 0 {name=l6 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -200 0 0 {name=MP
L=0.5
W=20
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 880 -400 880 -230 {lab=VDD}
N 880 -230 880 -200 {lab=VDD}
T {Pass device. Low threshold and W 20 in
four fingers for a dropout within 0.22 V
at the ring's largest current (1.62 V,
-40 C).} 910 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -170 2 1 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -80 0 0 {name=RC
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 600 -140 600 -110 {lab=CZ}
C {devices/lab_wire.sym} 600 -125 0 0 {name=l7 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l8 sig_type=std_logic lab=VSS text_size_0=0.2}
N 880 -170 880 -140 {lab=VREG}
N 880 -140 880 -20 {lab=VREG}
N 600 -50 600 -20 {lab=VREG}
N 600 -20 880 -20 {lab=VREG}
T {Miller compensation, CC about
0.21 pF, RC about 45 kOhm for
the zero.} 620 10 0 0 0.2 0.2 {}

T {---- Sense divider and decoupling --------} 1000 -500 0 0 0.3 0.3 {}
N 880 -140 940 -140 {lab=VREG}
N 940 -140 1060 -140 {lab=VREG}
N 940 -140 940 0 {lab=VREG}
N 940 0 960 0 {lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MC
L=4
W=5
nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1000 -30 1000 0 {lab=VSS}
N 1000 0 1000 30 {lab=VSS}
N 1000 30 1000 300 {lab=VSS}
T {Decoupling, about 1.25 pF
of gate capacitance.} 1020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1340 -280 2 1 {name=RT1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1260 -360 1340 -360 {lab=VRS}
N 1340 -360 1340 -310 {lab=VRS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1340 -160 2 1 {name=RT2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1340 -250 1340 -190 {lab=T1}
C {devices/lab_wire.sym} 1340 -220 0 1 {name=l9 sig_type=std_logic lab=T1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1340 -40 2 1 {name=RB1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1340 -130 1340 -100 {lab=TAP}
N 1340 -100 1340 -70 {lab=TAP}
N 1340 -100 1400 -100 {lab=TAP}
C {devices/lab_pin.sym} 1400 -100 0 1 {name=l10 sig_type=std_logic lab=TAP}
C {sky130_fd_pr/res_high_po_0p35.sym} 1340 80 2 1 {name=RB2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1340 -10 1340 50 {lab=T2}
C {devices/lab_wire.sym} 1340 20 0 1 {name=l11 sig_type=std_logic lab=T2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1340 200 2 1 {name=RB3
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1340 110 1340 170 {lab=T3}
C {devices/lab_wire.sym} 1340 140 0 1 {name=l12 sig_type=std_logic lab=T3}
N 1340 230 1340 300 {lab=VSS}
N 1320 -280 1320 -160 {lab=VSS}
N 1320 -160 1320 -40 {lab=VSS}
N 1320 -40 1320 80 {lab=VSS}
N 1320 80 1320 200 {lab=VSS}
N 1320 200 1320 300 {lab=VSS}
T {Five equal units of L 50, about
56 kOhm each, two above TAP and
three below, so VREG = 5/3 VCAL.
The level above ties VRS to VREG.} 1480 -290 0 0 0.2 0.2 {}
