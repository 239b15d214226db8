v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_vco_vi.sch -- folded V-to-I feeding the summing node
* ---------------------------------------------------------------------------} -100 -600 0 0 0.35 0.35 {}
C {devices/ipin.sym} 400 -100 0 1 {name=p1 lab=VCTRL}
C {devices/opin.sym} 1000 -140 0 0 {name=p2 lab=VIR}
C {devices/ipin.sym} -40 -100 0 0 {name=p3 lab=VIF}
C {devices/iopin.sym} 1640 0 0 0 {name=p4 lab=SUM}
C {devices/ipin.sym} -40 60 0 0 {name=p5 lab=NBIAS}
C {devices/iopin.sym} -100 -400 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -100 460 0 1 {name=p7 lab=VSS}

N -100 -400 100 -400 {lab=VDD}
N 100 -400 300 -400 {lab=VDD}
N 300 -400 880 -400 {lab=VDD}
N 880 -400 1200 -400 {lab=VDD}
N -100 460 200 460 {lab=VSS}
N 200 460 860 460 {lab=VSS}
N 860 460 880 460 {lab=VSS}
N 880 460 1200 460 {lab=VSS}
N 1200 460 1400 460 {lab=VSS}
N 1400 460 1560 460 {lab=VSS}

T {---- NMOS input half ------------------------} -100 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -300 0 1 {name=ML1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -300 0 0 {name=ML2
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
N 140 -300 200 -300 {lab=BL}
N 200 -300 260 -300 {lab=BL}
N 200 -300 200 -240 {lab=BL}
N 200 -240 100 -240 {lab=BL}
N 100 -270 100 -240 {lab=BL}
N 100 -240 100 -130 {lab=BL}
C {devices/lab_wire.sym} 100 -180 0 1 {name=l1 sig_type=std_logic lab=BL}
T {Low-threshold mirror, so BL
stays high and leaves the pair
its drain voltage.} 340 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -100 0 0 {name=MI1
L=1
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N -40 -100 60 -100 {lab=VIF}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l2 sig_type=std_logic lab=VSS text_size_0=0.2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -100 0 1 {name=MI2
L=1
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l3 sig_type=std_logic lab=VSS text_size_0=0.2}
N 340 -100 400 -100 {lab=VCTRL}
N 300 -270 300 -200 {lab=G}
N 300 -200 300 -130 {lab=G}
T {Low-threshold pair for the top of
the window. The PMOS half below
covers the bottom, so the halves
overlap from 0.45 to 1.15 V.} 330 -45 0 0 0.2 0.2 {}
N 100 -70 100 0 {lab=TN}
N 100 0 200 0 {lab=TN}
N 200 0 300 0 {lab=TN}
N 300 0 300 -70 {lab=TN}
N 200 0 200 30 {lab=TN}
C {devices/lab_wire.sym} 150 0 0 0 {name=l4 sig_type=std_logic lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 180 60 0 0 {name=MTN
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
N 200 90 200 460 {lab=VSS}
T {Tail, two units of the NBIAS
diode (2/9 of IBASE).} 330 70 0 0 0.2 0.2 {}

T {---- Output pair, resistor and compensation ----} 560 -500 0 0 0.3 0.3 {}
N 300 -200 600 -200 {lab=G}
N 600 -200 840 -200 {lab=G}
C {devices/lab_wire.sym} 480 -200 0 0 {name=l5 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -200 0 0 {name=M1
L=2
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 880 -400 880 -230 {lab=VDD}
N 880 -230 880 -200 {lab=VDD}
T {M1 forces VIR to VCTRL across RV.
M1B copies its current, L 2 for
matching.} 910 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -170 2 1 {name=CC model=cap_mim_m3_1 W=14 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -80 0 0 {name=RZ
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 600 -140 600 -110 {lab=CZ}
C {devices/lab_wire.sym} 600 -125 0 0 {name=l6 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l7 sig_type=std_logic lab=VSS text_size_0=0.2}
N 600 -50 600 -20 {lab=VIR}
N 600 -20 880 -20 {lab=VIR}
T {Compensation,
CC about 0.29 pF,
RZ about 45 kOhm.} 715 -115 0 0 0.2 0.2 {}
N 880 -170 880 -140 {lab=VIR}
N 880 -140 880 -20 {lab=VIR}
N 880 -20 880 40 {lab=VIR}
N 880 -140 1000 -140 {lab=VIR}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 70 2 1 {name=RV1
L=29
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 190 2 1 {name=RV2
L=29
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 880 100 880 160 {lab=R1}
C {devices/lab_wire.sym} 880 130 0 1 {name=l8 sig_type=std_logic lab=R1}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 310 2 1 {name=RV3
L=29
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 880 220 880 280 {lab=R2}
C {devices/lab_wire.sym} 880 250 0 1 {name=l9 sig_type=std_logic lab=R2}
N 880 340 880 460 {lab=VSS}
N 860 70 860 190 {lab=VSS}
N 860 190 860 310 {lab=VSS}
N 860 310 860 460 {lab=VSS}
T {RV, three units of L 29 in series,
about 98 kOhm, so M1 carries
VCTRL/RV (8.2 uA at 0.8 V). Kvco
scales as 1/RV.} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -200 0 0 {name=M1B
L=2
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l10 sig_type=std_logic lab=G}
N 1200 -400 1200 -230 {lab=VDD}
N 1200 -230 1200 -200 {lab=VDD}

T {---- Offset and output mirror ----------} 1120 -500 0 0 0.3 0.3 {}
N 1200 -170 1200 0 {lab=VC}
N 1200 0 1200 70 {lab=VC}
C {devices/lab_wire.sym} 1200 -60 0 1 {name=l11 sig_type=std_logic lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 1180 100 0 0 {name=MOFF
L=2
W=1
nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l12 sig_type=std_logic lab=NBIAS}
N 1200 100 1200 130 {lab=VSS}
N 1200 130 1200 460 {lab=VSS}
T {Offset, six units of the NBIAS
diode, takes 6/9 of IBASE off
the copy of M1.} 1220 170 0 0 0.2 0.2 {}
N 1200 0 1400 0 {lab=VC}
N 1400 0 1400 40 {lab=VC}
N 1400 40 1400 70 {lab=VC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 100 0 1 {name=MNV
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 100 0 0 {name=MNS
L=1
W=4
nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 1440 100 1480 100 {lab=VC}
N 1480 100 1520 100 {lab=VC}
N 1480 100 1480 40 {lab=VC}
N 1480 40 1400 40 {lab=VC}
N 1400 100 1400 130 {lab=VSS}
N 1400 130 1400 460 {lab=VSS}
N 1560 100 1560 130 {lab=VSS}
N 1560 130 1560 460 {lab=VSS}
N 1560 70 1560 0 {lab=SUM}
N 1560 0 1640 0 {lab=SUM}
T {Output mirror, 1:2 into SUM.} 1420 200 0 0 0.2 0.2 {}

T {---- PMOS input half, folded into G -----------------} -100 560 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 0 640 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 0 640 100 640 {lab=VDD}
N 100 640 680 640 {lab=VDD}
N 680 640 1040 640 {lab=VDD}
N 1040 640 1220 640 {lab=VDD}
C {devices/lab_pin.sym} 0 1240 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 0 1240 100 1240 {lab=VSS}
N 100 1240 320 1240 {lab=VSS}
N 320 1240 500 1240 {lab=VSS}
N 500 1240 860 1240 {lab=VSS}
N 860 1240 1040 1240 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 740 0 1 {name=MPB
L=2
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 100 640 100 710 {lab=VDD}
N 100 710 100 740 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 740 0 0 {name=MTP
L=2
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 680 640 680 710 {lab=VDD}
N 680 710 680 740 {lab=VDD}
N 140 740 200 740 {lab=PBI}
N 200 740 640 740 {lab=PBI}
N 200 740 200 800 {lab=PBI}
N 200 800 100 800 {lab=PBI}
N 100 770 100 800 {lab=PBI}
N 100 800 100 1110 {lab=PBI}
C {devices/lab_wire.sym} 100 900 0 1 {name=l15 sig_type=std_logic lab=PBI}
T {MNB draws 2/9 of IBASE from
the MPB diode, MTP copies it
as the PMOS tail.} 740 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 1140 0 0 {name=MNB
L=2
W=1
nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 60 1140 0 0 {name=l16 sig_type=std_logic lab=NBIAS}
N 100 1140 100 1170 {lab=VSS}
N 100 1170 100 1240 {lab=VSS}
N 680 770 680 880 {lab=TP}
N 500 910 500 880 {lab=TP}
N 500 880 680 880 {lab=TP}
N 680 880 860 880 {lab=TP}
N 860 880 860 910 {lab=TP}
C {devices/lab_wire.sym} 620 880 0 0 {name=l17 sig_type=std_logic lab=TP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 940 0 0 {name=MIP1
L=1
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 940 0 0 {name=l18 sig_type=std_logic lab=VIF}
C {devices/lab_pin.sym} 500 940 0 1 {name=l19 sig_type=std_logic lab=VDD text_size_0=0.2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 940 0 1 {name=MIP2
L=1
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 900 940 0 1 {name=l20 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 860 940 0 0 {name=l21 sig_type=std_logic lab=VDD text_size_0=0.2}
T {Low-threshold pair
for the bottom of
the window.} 960 960 0 0 0.2 0.2 {}
N 500 970 500 1080 {lab=BN1}
N 500 1080 500 1110 {lab=BN1}
C {devices/lab_wire.sym} 500 1000 0 1 {name=l22 sig_type=std_logic lab=BN1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 1140 0 1 {name=MLN2
L=1
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1140 0 0 {name=MLN1
L=1
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 360 1140 410 1140 {lab=BN1}
N 410 1140 460 1140 {lab=BN1}
N 410 1140 410 1080 {lab=BN1}
N 410 1080 500 1080 {lab=BN1}
N 320 1110 320 1060 {lab=G}
C {devices/lab_pin.sym} 320 1060 0 0 {name=l23 sig_type=std_logic lab=G}
N 320 1140 320 1170 {lab=VSS}
N 320 1170 320 1240 {lab=VSS}
N 500 1140 500 1170 {lab=VSS}
N 500 1170 500 1240 {lab=VSS}
N 860 970 860 1080 {lab=BN2}
N 860 1080 860 1110 {lab=BN2}
C {devices/lab_wire.sym} 860 1000 0 1 {name=l24 sig_type=std_logic lab=BN2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1140 0 1 {name=MLN3
L=1
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 1140 0 0 {name=MLN4
L=1
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 900 1140 950 1140 {lab=BN2}
N 950 1140 1000 1140 {lab=BN2}
N 950 1140 950 1080 {lab=BN2}
N 950 1080 860 1080 {lab=BN2}
N 860 1140 860 1170 {lab=VSS}
N 860 1170 860 1240 {lab=VSS}
N 1040 1140 1040 1170 {lab=VSS}
N 1040 1170 1040 1240 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 740 0 1 {name=MLP3
L=1
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 740 0 0 {name=MLP4
L=1
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 1040 640 1040 710 {lab=VDD}
N 1040 710 1040 740 {lab=VDD}
N 1220 640 1220 710 {lab=VDD}
N 1220 710 1220 740 {lab=VDD}
N 1080 740 1130 740 {lab=BP}
N 1130 740 1180 740 {lab=BP}
N 1130 740 1130 800 {lab=BP}
N 1130 800 1040 800 {lab=BP}
N 1040 770 1040 800 {lab=BP}
N 1040 800 1040 1110 {lab=BP}
C {devices/lab_wire.sym} 1040 900 0 1 {name=l25 sig_type=std_logic lab=BP}
N 1220 770 1220 820 {lab=G}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l26 sig_type=std_logic lab=G}
T {Unit mirrors fold both drain currents
into G. BN1 pulls G down through MLN2,
BN2 pushes it up through MLN4, MLP3
and MLP4.} 1160 990 0 0 0.2 0.2 {}
