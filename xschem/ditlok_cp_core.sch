v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_cp_core.sch -- pump mirrors, bias and steering switches
* ---------------------------------------------------------------------------
* typed out by xschem/gen/cp_lf.tcl; edit that script, not this file} -400 -1300 0 0 0.35 0.35 {}
C {devices/ipin.sym} -400 -1000 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -400 -960 0 0 {name=p2 lab=UPB}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=DN}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=DNB}
C {devices/iopin.sym} -400 -840 0 0 {name=p5 lab=IREF}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} -400 -760 0 0 {name=p7 lab=DUMP}
C {devices/opin.sym} -400 -720 0 0 {name=p8 lab=TB}
C {devices/opin.sym} -400 -680 0 0 {name=p9 lab=PG}
C {devices/opin.sym} -400 -640 0 0 {name=p10 lab=IBAND}
C {devices/opin.sym} -400 -600 0 0 {name=p11 lab=IBASE}
C {devices/iopin.sym} -400 -560 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 -520 0 0 {name=p13 lab=VSS}
T {NMOS reference} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RN
L=29.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l14 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l15 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {30 k, 0.15 V from NG up to the
cascode gate (IREF), sources near 0.23 V} -60 48 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MNCR
L=1
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l17 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 280 0 1 {name=l19 sig_type=std_logic lab=NXR}
C {devices/lab_pin.sym} 20 250 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {cascode, wide so its Vgs sits
0.15 V below the source devices} -60 298 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNR
L=10
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l21 sig_type=std_logic lab=NXR}
C {devices/lab_pin.sym} -20 500 0 0 {name=l22 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 20 530 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {100 um2 for matching, Vov near 0.2 V} -60 548 0 0 0.16 0.16 {}
T {Down source} 400 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MSDN
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 380 0 0 0 {name=l26 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l27 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {small switch, little charge to OUT} 340 48 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MSDD
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l29 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l30 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 720 30 0 1 {name=l31 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 720 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {copy of MSDN into the dump node} 640 48 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MNCD
L=1
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l33 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 380 250 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 420 280 0 1 {name=l35 sig_type=std_logic lab=NXD}
C {devices/lab_pin.sym} 420 250 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {copy of MNCR} 340 298 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MND
L=10
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l37 sig_type=std_logic lab=NXD}
C {devices/lab_pin.sym} 380 500 0 0 {name=l38 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 420 530 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 500 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {copy of MNR, own instance} 340 548 0 0 0.16 0.16 {}
T {PMOS reference leg} 1000 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MNCP
L=1
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l41 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 980 250 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l43 sig_type=std_logic lab=NXP}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {copy of MNCR} 940 298 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MNP
L=10
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l45 sig_type=std_logic lab=NXP}
C {devices/lab_pin.sym} 980 500 0 0 {name=l46 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {copy of MNR, own instance} 940 548 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MPR
L=4
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l49 sig_type=std_logic lab=PXR}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l50 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {160 um2 for matching, knee near 0.17 V} 940 -652 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -450 0 0 {name=MPCR
L=1
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l53 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l54 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l55 sig_type=std_logic lab=PXR}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {cascode, wide for a low knee} 940 -402 0 0 0.16 0.16 {}
T {PMOS cascode bias} 1400 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -700 0 0 {name=RV
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -670 0 0 {name=l57 sig_type=std_logic lab=PXV}
C {devices/lab_pin.sym} 1400 -730 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {80 k at 2.5 uA, sets the PMOS source
Vsd to 0.2 V at every corner} 1340 -652 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -450 0 0 {name=MPV
L=1
W=20
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l60 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=l61 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l62 sig_type=std_logic lab=PXV}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {half of a cascode at half current,
so Vsg and body bias match MPCU} 1340 -402 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MNV
L=10
W=5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l64 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l65 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {half of MNR, 2.5 uA} 1340 548 0 0 0.16 0.16 {}
T {Up source} 1800 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=MPU
L=4
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l68 sig_type=std_logic lab=PXU}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l69 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {copy of MPR, own instance} 1740 -652 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -450 0 0 {name=MPCU
L=1
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l72 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l73 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1820 -480 0 1 {name=l74 sig_type=std_logic lab=PXU}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {copy of MPCR} 1740 -402 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MSUP
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l76 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l77 sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l78 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {small switch, little charge to OUT} 1740 -152 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MSUD
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l80 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l81 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l82 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {copy of MSUP into the dump node} 2040 -152 0 0 0.16 0.16 {}
T {Band and base currents} 2400 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -700 0 0 {name=MPB
L=4
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l84 sig_type=std_logic lab=PXB}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l85 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2420 -730 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -700 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {copy of MPR} 2340 -652 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -450 0 0 {name=MPCB
L=1
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l88 sig_type=std_logic lab=IBAND}
C {devices/lab_pin.sym} 2380 -450 0 0 {name=l89 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2420 -480 0 1 {name=l90 sig_type=std_logic lab=PXB}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {cascode, holds 5 uA from 0.3 to 1.1 V} 2340 -402 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -700 0 0 {name=MPS
L=4
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 -670 0 1 {name=l92 sig_type=std_logic lab=PXS}
C {devices/lab_pin.sym} 2780 -700 0 0 {name=l93 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2820 -730 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -700 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {copy of MPR} 2740 -652 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -450 0 0 {name=MPCS
L=1
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 -420 0 1 {name=l96 sig_type=std_logic lab=IBASE}
C {devices/lab_pin.sym} 2780 -450 0 0 {name=l97 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2820 -480 0 1 {name=l98 sig_type=std_logic lab=PXS}
C {devices/lab_pin.sym} 2820 -450 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {cascode, holds 5 uA from 0.3 to 1.1 V} 2740 -402 0 0 0.16 0.16 {}
T {Buffer tail bias} 3200 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -700 0 0 {name=MPT
L=4
W=20
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3220 -670 0 1 {name=l100 sig_type=std_logic lab=PXT}
C {devices/lab_pin.sym} 3180 -700 0 0 {name=l101 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3220 -730 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 -700 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {half of MPR, 2.5 uA} 3140 -652 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -450 0 0 {name=MPCT
L=1
W=20
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3220 -420 0 1 {name=l104 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 3180 -450 0 0 {name=l105 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3220 -480 0 1 {name=l106 sig_type=std_logic lab=PXT}
C {devices/lab_pin.sym} 3220 -450 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {half of MPCR} 3140 -402 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 250 0 0 {name=MNTB
L=4
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3220 220 0 1 {name=l108 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l109 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 3220 280 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 250 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {one sixth of the tail device, 2.5 uA} 3140 298 0 0 0.16 0.16 {}
