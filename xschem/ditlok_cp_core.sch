v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_cp_core.sch -- pump mirrors, bias and steering switches
* ---------------------------------------------------------------------------} -140 -680 0 0 0.35 0.35 {}
C {devices/ipin.sym} 1380 -120 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} 1620 -120 0 0 {name=p2 lab=UPB}
C {devices/ipin.sym} 1620 60 0 0 {name=p3 lab=DN}
C {devices/ipin.sym} 1380 60 0 0 {name=p4 lab=DNB}
C {devices/iopin.sym} -140 0 0 1 {name=p5 lab=IREF}
C {devices/iopin.sym} 1820 -30 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} 1380 -30 0 1 {name=p7 lab=DUMP}
C {devices/opin.sym} 1260 -180 0 0 {name=p8 lab=TB}
C {devices/opin.sym} 1820 -470 0 0 {name=p9 lab=PG}
C {devices/opin.sym} 780 -180 0 0 {name=p10 lab=IBAND}
C {devices/opin.sym} 1020 -180 0 0 {name=p11 lab=IBASE}
C {devices/iopin.sym} -140 -520 0 1 {name=p12 lab=VDD}
C {devices/iopin.sym} -140 460 0 1 {name=p13 lab=VSS}
T {NMOS reference} -40 490 0 0 0.25 0.25 {}
T {PMOS reference leg} 200 490 0 0 0.25 0.25 {}
T {PMOS cascode bias} 440 490 0 0 0.25 0.25 {}
T {Band current} 680 490 0 0 0.25 0.25 {}
T {Base current} 920 490 0 0 0.25 0.25 {}
T {Buffer tail bias} 1160 490 0 0 0.25 0.25 {}
T {Dump and output steering} 1400 490 0 0 0.25 0.25 {}

N -140 -520 1700 -520 {lab=VDD}
N -140 460 1700 460 {lab=VSS}
N 180 -470 220 -470 {lab=PG}
N 220 -470 700 -470 {lab=PG}
N 700 -470 940 -470 {lab=PG}
N 940 -470 1180 -470 {lab=PG}
N 1180 -470 1660 -470 {lab=PG}
N 1660 -470 1820 -470 {lab=PG}
N 220 -330 440 -330 {lab=VCP}
N 440 -330 460 -330 {lab=VCP}
N 460 -330 700 -330 {lab=VCP}
N 700 -330 940 -330 {lab=VCP}
N 940 -330 1180 -330 {lab=VCP}
N 1180 -330 1660 -330 {lab=VCP}
N -60 290 -20 290 {lab=IREF}
N -20 290 220 290 {lab=IREF}
N 220 290 1660 290 {lab=IREF}
N -20 420 180 420 {lab=NG}
N 180 420 220 420 {lab=NG}
N 220 420 460 420 {lab=NG}
N 460 420 1660 420 {lab=NG}

N -140 0 -60 0 {lab=IREF}
N -60 0 20 0 {lab=IREF}
N 20 0 20 30 {lab=IREF}
N -60 0 -60 290 {lab=IREF}
N -20 200 -20 290 {lab=IREF}
N 20 90 20 140 {lab=NG}
N 20 140 20 170 {lab=NG}
N 20 140 180 140 {lab=NG}
N 180 140 180 420 {lab=NG}
N 20 230 20 310 {lab=NXR}
N -20 340 -20 420 {lab=NG}
N 20 370 20 460 {lab=VSS}
C {devices/lab_wire.sym} 120 140 0 0 {name=l1 sig_type=std_logic lab=NG text_size_0=0.2}
C {devices/lab_wire.sym} 20 260 0 0 {name=l2 sig_type=std_logic lab=NXR text_size_0=0.2}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 60 0 0 {name=RN
L=29.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 60 0 0 {name=l3 sig_type=std_logic lab=VSS text_size_0=0.2}
T {30 k: lifts IREF 0.15 V above
NG, sources near 0.23 V} 28 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNCR
L=1
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS text_size_0=0.2}
T {cascode, wide so its Vgs
sits 0.15 V below the
source devices} 28 232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MNR
L=10
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 340 0 1 {name=l5 sig_type=std_logic lab=VSS text_size_0=0.2}
T {100 um2 for matching,
Vov near 0.2 V} 28 372 0 0 0.2 0.2 {}

N 260 -520 260 -450 {lab=VDD}
N 220 -470 220 -420 {lab=PG}
N 260 -390 260 -300 {lab=PXR}
N 220 -330 220 -270 {lab=VCP}
N 260 -240 260 -190 {lab=PG}
N 260 -190 260 170 {lab=PG}
N 180 -190 260 -190 {lab=PG}
N 180 -470 180 -190 {lab=PG}
N 220 200 220 290 {lab=IREF}
N 260 230 260 310 {lab=NXP}
N 220 340 220 420 {lab=NG}
N 260 370 260 460 {lab=VSS}
C {devices/lab_wire.sym} 260 -350 0 0 {name=l6 sig_type=std_logic lab=PXR text_size_0=0.2}
C {devices/lab_wire.sym} 260 260 0 0 {name=l7 sig_type=std_logic lab=NXP text_size_0=0.2}
C {sky130_fd_pr/pfet_01v8.sym} 240 -420 0 0 {name=MPR
L=4
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 260 -420 0 1 {name=l8 sig_type=std_logic lab=VDD text_size_0=0.2}
T {160 um2 for matching,
knee near 0.17 V} 268 -388 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -270 0 0 {name=MPCR
L=1
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l9 sig_type=std_logic lab=VDD text_size_0=0.2}
T {cascode, wide for a low knee} 268 -238 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=MNCP
L=1
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 260 200 0 1 {name=l10 sig_type=std_logic lab=VSS text_size_0=0.2}
T {copy of MNCR} 268 232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 340 0 0 {name=MNP
L=10
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 260 340 0 1 {name=l11 sig_type=std_logic lab=VSS text_size_0=0.2}
T {copy of MNR, own instance} 268 372 0 0 0.2 0.2 {}

N 500 -520 500 -450 {lab=VDD}
N 500 -390 500 -300 {lab=PXV}
N 460 -330 460 -270 {lab=VCP}
N 500 -240 500 -190 {lab=VCP}
N 500 -190 500 310 {lab=VCP}
N 440 -190 500 -190 {lab=VCP}
N 440 -330 440 -190 {lab=VCP}
N 460 340 460 420 {lab=NG}
N 500 370 500 460 {lab=VSS}
C {devices/lab_wire.sym} 500 -350 0 0 {name=l12 sig_type=std_logic lab=PXV text_size_0=0.2}
C {devices/lab_wire.sym} 490 -190 0 0 {name=l13 sig_type=std_logic lab=VCP text_size_0=0.2}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -420 0 0 {name=RV
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -420 0 0 {name=l14 sig_type=std_logic lab=VSS text_size_0=0.2}
T {80 k at 2.5 uA sets the PMOS
source Vsd to 0.2 V at every
corner} 508 -388 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -270 0 0 {name=MPV
L=1
W=20
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l15 sig_type=std_logic lab=VDD text_size_0=0.2}
T {half a cascode at half current,
so Vsg and body bias match
MPCU} 508 -238 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 340 0 0 {name=MNV
L=10
W=5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 340 0 1 {name=l16 sig_type=std_logic lab=VSS text_size_0=0.2}
T {half of MNR, 2.5 uA} 508 372 0 0 0.2 0.2 {}

N 740 -520 740 -450 {lab=VDD}
N 700 -470 700 -420 {lab=PG}
N 740 -390 740 -300 {lab=PXB}
N 700 -330 700 -270 {lab=VCP}
N 740 -240 740 -180 {lab=IBAND}
N 740 -180 780 -180 {lab=IBAND}
C {devices/lab_wire.sym} 740 -350 0 0 {name=l17 sig_type=std_logic lab=PXB text_size_0=0.2}
C {sky130_fd_pr/pfet_01v8.sym} 720 -420 0 0 {name=MPB
L=4
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 -420 0 1 {name=l18 sig_type=std_logic lab=VDD text_size_0=0.2}
T {copy of MPR} 748 -388 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -270 0 0 {name=MPCB
L=1
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l19 sig_type=std_logic lab=VDD text_size_0=0.2}
T {cascode, holds 5 uA
from 0.3 to 1.1 V} 748 -238 0 0 0.2 0.2 {}

N 980 -520 980 -450 {lab=VDD}
N 940 -470 940 -420 {lab=PG}
N 980 -390 980 -300 {lab=PXS}
N 940 -330 940 -270 {lab=VCP}
N 980 -240 980 -180 {lab=IBASE}
N 980 -180 1020 -180 {lab=IBASE}
C {devices/lab_wire.sym} 980 -350 0 0 {name=l20 sig_type=std_logic lab=PXS text_size_0=0.2}
C {sky130_fd_pr/pfet_01v8.sym} 960 -420 0 0 {name=MPS
L=4
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 980 -420 0 1 {name=l21 sig_type=std_logic lab=VDD text_size_0=0.2}
T {copy of MPR} 988 -388 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -270 0 0 {name=MPCS
L=1
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l22 sig_type=std_logic lab=VDD text_size_0=0.2}
T {cascode, holds 5 uA
from 0.3 to 1.1 V} 988 -238 0 0 0.2 0.2 {}

N 1220 -520 1220 -450 {lab=VDD}
N 1180 -470 1180 -420 {lab=PG}
N 1220 -390 1220 -300 {lab=PXT}
N 1180 -330 1180 -270 {lab=VCP}
N 1220 -240 1220 -180 {lab=TB}
N 1220 -180 1220 140 {lab=TB}
N 1220 140 1220 170 {lab=TB}
N 1220 -180 1260 -180 {lab=TB}
N 1160 140 1220 140 {lab=TB}
N 1160 140 1160 200 {lab=TB}
N 1160 200 1180 200 {lab=TB}
N 1220 230 1220 460 {lab=VSS}
C {devices/lab_wire.sym} 1220 -350 0 0 {name=l23 sig_type=std_logic lab=PXT text_size_0=0.2}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -420 0 0 {name=MPT
L=4
W=20
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l24 sig_type=std_logic lab=VDD text_size_0=0.2}
T {half of MPR, 2.5 uA} 1228 -388 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -270 0 0 {name=MPCT
L=1
W=20
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l25 sig_type=std_logic lab=VDD text_size_0=0.2}
T {half of MPCR} 1228 -238 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNTB
L=4
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l26 sig_type=std_logic lab=VSS text_size_0=0.2}
T {one eighth of the buffer
tail MT, 2.5 uA} 1228 232 0 0 0.2 0.2 {}

N 1380 -120 1420 -120 {lab=UP}
N 1460 -90 1460 -30 {lab=DUMP}
N 1460 -30 1460 30 {lab=DUMP}
N 1380 -30 1460 -30 {lab=DUMP}
N 1380 60 1420 60 {lab=DNB}
N 1460 -170 1460 -150 {lab=SP}
N 1460 90 1460 130 {lab=SN}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -120 0 0 {name=MSUD
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -120 0 1 {name=l27 sig_type=std_logic lab=VDD text_size_0=0.2}
T {copy of MSUP into
the dump node} 1468 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 60 0 0 {name=MSDD
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1460 60 0 1 {name=l28 sig_type=std_logic lab=VSS text_size_0=0.2}
T {copy of MSDN into
the dump node} 1468 92 0 0 0.2 0.2 {}

N 1700 -520 1700 -450 {lab=VDD}
N 1660 -470 1660 -420 {lab=PG}
N 1700 -390 1700 -300 {lab=PXU}
N 1660 -330 1660 -270 {lab=VCP}
N 1700 -240 1700 -170 {lab=SP}
N 1700 -170 1700 -150 {lab=SP}
N 1460 -170 1700 -170 {lab=SP}
N 1620 -120 1660 -120 {lab=UPB}
N 1700 -90 1700 -30 {lab=OUT}
N 1700 -30 1700 30 {lab=OUT}
N 1700 -30 1820 -30 {lab=OUT}
N 1620 60 1660 60 {lab=DN}
N 1700 90 1700 130 {lab=SN}
N 1700 130 1700 170 {lab=SN}
N 1460 130 1700 130 {lab=SN}
N 1660 200 1660 290 {lab=IREF}
N 1700 230 1700 310 {lab=NXD}
N 1660 340 1660 420 {lab=NG}
N 1700 370 1700 460 {lab=VSS}
C {devices/lab_wire.sym} 1700 -350 0 0 {name=l29 sig_type=std_logic lab=PXU text_size_0=0.2}
C {devices/lab_wire.sym} 1580 -170 0 0 {name=l30 sig_type=std_logic lab=SP text_size_0=0.2}
C {devices/lab_wire.sym} 1580 130 0 0 {name=l31 sig_type=std_logic lab=SN text_size_0=0.2}
C {devices/lab_wire.sym} 1700 270 0 0 {name=l32 sig_type=std_logic lab=NXD text_size_0=0.2}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -420 0 0 {name=MPU
L=4
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 -420 0 1 {name=l33 sig_type=std_logic lab=VDD text_size_0=0.2}
T {copy of MPR, own instance} 1708 -388 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -270 0 0 {name=MPCU
L=1
W=40
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l34 sig_type=std_logic lab=VDD text_size_0=0.2}
T {copy of MPCR} 1708 -238 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -120 0 0 {name=MSUP
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 -120 0 1 {name=l35 sig_type=std_logic lab=VDD text_size_0=0.2}
T {small switch, little
charge to OUT} 1708 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 60 0 0 {name=MSDN
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 60 0 1 {name=l36 sig_type=std_logic lab=VSS text_size_0=0.2}
T {small switch, little
charge to OUT} 1708 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MNCD
L=1
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l37 sig_type=std_logic lab=VSS text_size_0=0.2}
T {copy of MNCR} 1708 232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 340 0 0 {name=MND
L=10
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 340 0 1 {name=l38 sig_type=std_logic lab=VSS text_size_0=0.2}
T {copy of MNR, own instance} 1708 372 0 0 0.2 0.2 {}
