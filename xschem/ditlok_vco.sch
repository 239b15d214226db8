v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_vco.sch -- band-switched current-starved ring oscillator
* ---------------------------------------------------------------------------} 0 -2140 0 0 0.35 0.35 {}
C {devices/ipin.sym} 1160 -1380 0 0 {name=p1 lab=VCTRL}
C {devices/ipin.sym} 0 -1580 0 0 {name=p2 lab=B0}
C {devices/ipin.sym} 0 -1470 0 0 {name=p3 lab=B1}
C {devices/ipin.sym} 0 -1250 0 0 {name=p4 lab=B2}
C {devices/ipin.sym} 0 -1740 0 0 {name=p5 lab=B3}
C {devices/iopin.sym} 0 -1700 0 1 {name=p6 lab=IBAND}
C {devices/iopin.sym} 2060 -1400 0 1 {name=p7 lab=IBASE}
C {devices/ipin.sym} 0 -500 0 0 {name=p8 lab=EN}
C {devices/ipin.sym} 1040 -1920 0 0 {name=p9 lab=VCAL}
C {devices/opin.sym} 1680 -1920 0 0 {name=p10 lab=VREG}
C {devices/ipin.sym} 1440 -1900 0 1 {name=p11 lab=VRS}
C {devices/opin.sym} 1540 -1360 0 0 {name=p12 lab=VIR}
C {devices/ipin.sym} 1540 -1340 0 1 {name=p13 lab=VIF}
C {devices/opin.sym} 4240 -980 0 0 {name=p14 lab=CLK}
C {devices/iopin.sym} 0 -1780 0 1 {name=p15 lab=VDD}
C {devices/iopin.sym} 0 -680 0 1 {name=p16 lab=VSS}
T {---- Ring supply, V-to-I and starving bias --------------------------------} 1100 -2030 0 0 0.3 0.3 {}
C {ditlok_vco_reg.sym} 1240 -1880 0 0 {name=XREG}
N 1040 -1920 1140 -1920 {lab=VCAL}
C {devices/lab_pin.sym} 1140 -1900 0 0 {name=l50 lab=IBASE}
N 0 -1780 1100 -1780 {lab=VDD}
N 1100 -1780 1100 -1880 {lab=VDD}
N 1100 -1880 1140 -1880 {lab=VDD}
C {devices/lab_pin.sym} 1140 -1860 0 0 {name=l51 lab=VSS}
N 1340 -1920 1560 -1920 {lab=VREG}
N 1560 -1920 1680 -1920 {lab=VREG}
N 1340 -1900 1440 -1900 {lab=VRS}
N 1560 -1920 1560 -1780 {lab=VREG}
N 1500 -1780 1560 -1780 {lab=VREG}
N 1560 -1780 1800 -1780 {lab=VREG}
N 1800 -1780 2900 -1780 {lab=VREG}
T {Ring supply, VCAL times 5/3 (1.33 V at VCAL 0.8 V).
VRS and VIF are joined to VREG and VIR one level up,
so a testbench can open either loop there.} 1800 -1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -1700 0 0 {name=MPD
L=0.5
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 1500 -1780 1500 -1730 {lab=VREG}
N 1500 -1730 1500 -1700 {lab=VREG}
N 1500 -1670 1500 -1630 {lab=PB}
N 1500 -1630 1500 -1590 {lab=PB}
N 1460 -1700 1420 -1700 {lab=PB}
N 1420 -1700 1420 -1630 {lab=PB}
N 1420 -1630 1500 -1630 {lab=PB}
N 1800 -1630 1500 -1630 {lab=PB}
C {devices/lab_wire.sym} 1680 -1630 0 0 {name=l1 lab=PB}
T {PMOS diode carrying the summed current.
W 20 against the starve sources' W 8,
so the ring runs on 0.4 of SUM.
Low threshold leaves about 0.6 V at PB
for the sinks at ss_1v62_m40.} 1100 -1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -1700 0 0 {name=MPU
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1800 -1780 1800 -1730 {lab=VREG}
N 1800 -1730 1800 -1700 {lab=VREG}
N 1800 -1670 1800 -1630 {lab=PB}
C {devices/lab_pin.sym} 1760 -1700 0 0 {name=l2 lab=EN}
T {Pulls PB to VREG in power-down, so every
starve source turns off. Minimum size.} 1920 -1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -1560 0 0 {name=MSW
L=0.15
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -1560 0 0 {name=l3 lab=EN}
N 1500 -1560 1630 -1560 {lab=VSS}
N 1630 -1560 1630 -1250 {lab=VSS}
N 1500 -1530 1500 -1490 {lab=SUM}
N 1500 -1490 1500 -1380 {lab=SUM}
N 1000 -1490 1500 -1490 {lab=SUM}
N 1500 -1490 2400 -1490 {lab=SUM}
N 2400 -1490 2400 -1380 {lab=SUM}
C {devices/lab_wire.sym} 1180 -1490 0 0 {name=l4 lab=SUM}
T {Enable switch in the summed path. Opens in
power-down so the sinks draw nothing through
MPU. Low threshold and W 4 because its source
sits near 0.6 V at ss_1v62_m40.} 1650 -1585 0 0 0.2 0.2 {}
C {ditlok_vco_vi.sym} 1340 -1340 0 0 {name=XVI}
N 1160 -1380 1240 -1380 {lab=VCTRL}
C {devices/lab_pin.sym} 1240 -1360 0 0 {name=l52 lab=IBASE}
C {devices/lab_pin.sym} 1240 -1340 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1240 -1320 0 0 {name=l54 lab=VSS}
N 1440 -1380 1500 -1380 {lab=SUM}
N 1440 -1360 1540 -1360 {lab=VIR}
N 1440 -1340 1540 -1340 {lab=VIF}
T {Folded V-to-I. It sinks 2 (VCTRL/RV - 6/9 IBASE)
from SUM, with RV about 98 kOhm, so Kvco scales
as 1/RV and Ip R1 Kvco holds over the resistor
corners. VCTRL draws no DC current.} 1650 -1445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -1250 0 0 {name=l6 lab=VSS}
N 1420 -1250 1630 -1250 {lab=VSS}
N 1630 -1250 2160 -1250 {lab=VSS}
N 2160 -1250 2400 -1250 {lab=VSS}
N 2400 -1250 2900 -1250 {lab=VSS}
N 2900 -1250 3100 -1250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -1350 0 1 {name=MBD
L=2
W=1
nf=1 mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 2160 -1350 2160 -1320 {lab=VSS}
N 2160 -1320 2160 -1250 {lab=VSS}
N 2200 -1350 2280 -1350 {lab=IBASE}
N 2280 -1350 2360 -1350 {lab=IBASE}
N 2160 -1380 2160 -1400 {lab=IBASE}
N 2160 -1400 2280 -1400 {lab=IBASE}
N 2280 -1400 2280 -1350 {lab=IBASE}
N 2060 -1400 2160 -1400 {lab=IBASE}
T {IBASE receiver, nine units of 1/2.
Holds the pin near 0.66 V (0.72 V
at ss_1v62_m40).} 2040 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -1350 0 0 {name=MBM
L=2
W=1
nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 2400 -1350 2400 -1320 {lab=VSS}
N 2400 -1320 2400 -1250 {lab=VSS}
T {Base current, 6/9 of IBASE (3.3 uA).
Places 64 MHz near code 8 at VCTRL 0.8 V.} 2520 -1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 -1700 0 0 {name=MPN
L=0.5
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2860 -1700 0 0 {name=l7 lab=PB}
N 2900 -1780 2900 -1730 {lab=VREG}
N 2900 -1730 2900 -1700 {lab=VREG}
N 2900 -1670 2900 -1530 {lab=NB}
N 2900 -1530 2900 -1410 {lab=NB}
N 2900 -1530 2960 -1530 {lab=NB}
C {devices/lab_pin.sym} 2960 -1530 0 1 {name=l8 lab=NB}
T {Copy of MPD at W 8, 0.4 of the summed
current, into the NMOS diode.} 3020 -1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -1350 0 0 {name=MND
L=1
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 2900 -1410 2900 -1380 {lab=NB}
N 2860 -1350 2820 -1350 {lab=NB}
N 2820 -1350 2820 -1410 {lab=NB}
N 2820 -1410 2900 -1410 {lab=NB}
N 2900 -1350 2900 -1320 {lab=VSS}
N 2900 -1320 2900 -1250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3080 -1350 0 0 {name=MNP
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3060 -1350 0 0 {name=l9 lab=ENB}
N 3100 -1380 3100 -1410 {lab=NB}
N 3100 -1410 2900 -1410 {lab=NB}
N 3100 -1350 3100 -1320 {lab=VSS}
N 3100 -1320 3100 -1250 {lab=VSS}
T {MND: NMOS diode, same size as the starve sinks.
MNP: grounds NB in power-down. Minimum size.} 3220 -1400 0 0 0.2 0.2 {}
T {---- Band legs (1, 2, 4 and 8 units) --------} 0 -1840 0 0 0.3 0.3 {}
C {ditlok_vco_leg.sym} 400 -1560 0 0 {name=XL0}
N 300 -1600 240 -1600 {lab=IBAND}
N 300 -1560 280 -1560 {lab=VSS}
N 500 -1600 520 -1600 {lab=SUM}
N 0 -1580 300 -1580 {lab=B0}
N 240 -1600 240 -1490 {lab=IBAND}
N 280 -1560 280 -1450 {lab=VSS}
N 520 -1600 520 -1490 {lab=SUM}
C {ditlok_vco_leg.sym} 400 -1450 0 0 {name=XL1A}
N 300 -1490 240 -1490 {lab=IBAND}
N 300 -1450 280 -1450 {lab=VSS}
N 500 -1490 520 -1490 {lab=SUM}
N 300 -1470 260 -1470 {lab=B1}
N 240 -1490 240 -1380 {lab=IBAND}
N 280 -1450 280 -1340 {lab=VSS}
N 520 -1490 520 -1380 {lab=SUM}
N 260 -1470 260 -1360 {lab=B1}
C {ditlok_vco_leg.sym} 400 -1340 0 0 {name=XL1B}
N 300 -1380 240 -1380 {lab=IBAND}
N 300 -1340 280 -1340 {lab=VSS}
N 500 -1380 520 -1380 {lab=SUM}
N 300 -1360 260 -1360 {lab=B1}
N 240 -1380 240 -1270 {lab=IBAND}
N 280 -1340 280 -1230 {lab=VSS}
N 520 -1380 520 -1270 {lab=SUM}
C {ditlok_vco_leg.sym} 400 -1230 0 0 {name=XL2A}
N 300 -1270 240 -1270 {lab=IBAND}
N 300 -1230 280 -1230 {lab=VSS}
N 500 -1270 520 -1270 {lab=SUM}
N 300 -1250 260 -1250 {lab=B2}
N 240 -1270 240 -1160 {lab=IBAND}
N 280 -1230 280 -1120 {lab=VSS}
N 520 -1270 520 -1160 {lab=SUM}
N 260 -1250 260 -1140 {lab=B2}
C {ditlok_vco_leg.sym} 400 -1120 0 0 {name=XL2B}
N 300 -1160 240 -1160 {lab=IBAND}
N 300 -1120 280 -1120 {lab=VSS}
N 500 -1160 520 -1160 {lab=SUM}
N 300 -1140 260 -1140 {lab=B2}
N 240 -1160 240 -1050 {lab=IBAND}
N 280 -1120 280 -1010 {lab=VSS}
N 520 -1160 520 -1050 {lab=SUM}
N 260 -1140 260 -1030 {lab=B2}
C {ditlok_vco_leg.sym} 400 -1010 0 0 {name=XL2C}
N 300 -1050 240 -1050 {lab=IBAND}
N 300 -1010 280 -1010 {lab=VSS}
N 500 -1050 520 -1050 {lab=SUM}
N 300 -1030 260 -1030 {lab=B2}
N 240 -1050 240 -940 {lab=IBAND}
N 280 -1010 280 -900 {lab=VSS}
N 520 -1050 520 -940 {lab=SUM}
N 260 -1030 260 -920 {lab=B2}
C {ditlok_vco_leg.sym} 400 -900 0 0 {name=XL2D}
N 300 -940 240 -940 {lab=IBAND}
N 300 -900 280 -900 {lab=VSS}
N 500 -940 520 -940 {lab=SUM}
N 300 -920 260 -920 {lab=B2}
C {ditlok_vco_leg.sym} 880 -1560 0 0 {name=XL3A}
N 780 -1600 720 -1600 {lab=IBAND}
N 780 -1560 760 -1560 {lab=VSS}
N 980 -1600 1000 -1600 {lab=SUM}
N 780 -1580 740 -1580 {lab=B3}
N 720 -1600 720 -1490 {lab=IBAND}
N 760 -1560 760 -1450 {lab=VSS}
N 1000 -1600 1000 -1490 {lab=SUM}
N 740 -1580 740 -1470 {lab=B3}
C {ditlok_vco_leg.sym} 880 -1450 0 0 {name=XL3B}
N 780 -1490 720 -1490 {lab=IBAND}
N 780 -1450 760 -1450 {lab=VSS}
N 980 -1490 1000 -1490 {lab=SUM}
N 780 -1470 740 -1470 {lab=B3}
N 720 -1490 720 -1380 {lab=IBAND}
N 760 -1450 760 -1340 {lab=VSS}
N 1000 -1490 1000 -1380 {lab=SUM}
N 740 -1470 740 -1360 {lab=B3}
C {ditlok_vco_leg.sym} 880 -1340 0 0 {name=XL3C}
N 780 -1380 720 -1380 {lab=IBAND}
N 780 -1340 760 -1340 {lab=VSS}
N 980 -1380 1000 -1380 {lab=SUM}
N 780 -1360 740 -1360 {lab=B3}
N 720 -1380 720 -1270 {lab=IBAND}
N 760 -1340 760 -1230 {lab=VSS}
N 1000 -1380 1000 -1270 {lab=SUM}
N 740 -1360 740 -1250 {lab=B3}
C {ditlok_vco_leg.sym} 880 -1230 0 0 {name=XL3D}
N 780 -1270 720 -1270 {lab=IBAND}
N 780 -1230 760 -1230 {lab=VSS}
N 980 -1270 1000 -1270 {lab=SUM}
N 780 -1250 740 -1250 {lab=B3}
N 720 -1270 720 -1160 {lab=IBAND}
N 760 -1230 760 -1120 {lab=VSS}
N 1000 -1270 1000 -1160 {lab=SUM}
N 740 -1250 740 -1140 {lab=B3}
C {ditlok_vco_leg.sym} 880 -1120 0 0 {name=XL3E}
N 780 -1160 720 -1160 {lab=IBAND}
N 780 -1120 760 -1120 {lab=VSS}
N 980 -1160 1000 -1160 {lab=SUM}
N 780 -1140 740 -1140 {lab=B3}
N 720 -1160 720 -1050 {lab=IBAND}
N 760 -1120 760 -1010 {lab=VSS}
N 1000 -1160 1000 -1050 {lab=SUM}
N 740 -1140 740 -1030 {lab=B3}
C {ditlok_vco_leg.sym} 880 -1010 0 0 {name=XL3F}
N 780 -1050 720 -1050 {lab=IBAND}
N 780 -1010 760 -1010 {lab=VSS}
N 980 -1050 1000 -1050 {lab=SUM}
N 780 -1030 740 -1030 {lab=B3}
N 720 -1050 720 -940 {lab=IBAND}
N 760 -1010 760 -900 {lab=VSS}
N 1000 -1050 1000 -940 {lab=SUM}
N 740 -1030 740 -920 {lab=B3}
C {ditlok_vco_leg.sym} 880 -900 0 0 {name=XL3G}
N 780 -940 720 -940 {lab=IBAND}
N 780 -900 760 -900 {lab=VSS}
N 980 -940 1000 -940 {lab=SUM}
N 780 -920 740 -920 {lab=B3}
N 720 -940 720 -830 {lab=IBAND}
N 760 -900 760 -790 {lab=VSS}
N 1000 -940 1000 -830 {lab=SUM}
N 740 -920 740 -810 {lab=B3}
C {ditlok_vco_leg.sym} 880 -790 0 0 {name=XL3H}
N 780 -830 720 -830 {lab=IBAND}
N 780 -790 760 -790 {lab=VSS}
N 980 -830 1000 -830 {lab=SUM}
N 780 -810 740 -810 {lab=B3}
N 0 -1470 260 -1470 {lab=B1}
N 0 -1250 260 -1250 {lab=B2}
N 0 -1740 740 -1740 {lab=B3}
N 740 -1740 740 -1580 {lab=B3}
N 0 -1700 60 -1700 {lab=IBAND}
N 60 -1700 120 -1700 {lab=IBAND}
N 120 -1700 240 -1700 {lab=IBAND}
N 240 -1700 720 -1700 {lab=IBAND}
N 240 -1700 240 -1600 {lab=IBAND}
N 720 -1700 720 -1600 {lab=IBAND}
N 280 -900 280 -680 {lab=VSS}
N 760 -790 760 -680 {lab=VSS}
N 0 -680 280 -680 {lab=VSS}
N 280 -680 760 -680 {lab=VSS}
N 520 -940 520 -720 {lab=SUM}
N 1000 -830 1000 -720 {lab=SUM}
N 520 -720 1000 -720 {lab=SUM}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1650 0 0 {name=MLD
L=4
W=2
nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 120 -1680 120 -1700 {lab=IBAND}
N 80 -1650 60 -1650 {lab=IBAND}
N 60 -1650 60 -1700 {lab=IBAND}
N 120 -1650 120 -1620 {lab=VSS}
N 120 -1620 120 -1600 {lab=VSS}
C {devices/lab_pin.sym} 120 -1600 0 0 {name=l49 lab=VSS}
T {One leg cell repeated 15 times, never with m, so
every leg has its own mismatch draw.} 400 -650 0 0 0.2 0.2 {}
T {MLD: IBAND receiver, five units of the leg
device, so a leg carries IBAND/5.} 400 -605 0 0 0.2 0.2 {}
T {---- Enable inverter -------} 0 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=MENP
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -440 0 0 {name=MENN
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 0 -500 160 -500 {lab=EN}
N 180 -560 160 -560 {lab=EN}
N 160 -560 160 -500 {lab=EN}
N 160 -500 160 -440 {lab=EN}
N 160 -440 180 -440 {lab=EN}
C {devices/lab_pin.sym} 220 -610 0 0 {name=l47 lab=VDD}
N 220 -610 220 -590 {lab=VDD}
N 220 -590 220 -560 {lab=VDD}
N 220 -530 220 -500 {lab=ENB}
N 220 -500 220 -470 {lab=ENB}
N 220 -500 300 -500 {lab=ENB}
C {devices/lab_pin.sym} 300 -500 0 1 {name=l12 lab=ENB}
N 220 -440 220 -410 {lab=VSS}
N 220 -410 220 -390 {lab=VSS}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l48 lab=VSS}
T {ENB inverter, minimum size.} 360 -460 0 0 0.2 0.2 {}
T {---- Ring on VREG, clamps, level shifter and output buffer ----------------} 1300 -1200 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1500 -1100 0 0 {name=l10 lab=VREG}
N 1500 -1100 1580 -1100 {lab=VREG}
N 1580 -1100 2260 -1100 {lab=VREG}
N 2260 -1100 2940 -1100 {lab=VREG}
N 2940 -1100 3160 -1100 {lab=VREG}
N 3160 -1100 3460 -1100 {lab=VREG}
C {devices/lab_pin.sym} 1500 -770 0 0 {name=l11 lab=VSS}
N 1500 -770 1920 -770 {lab=VSS}
N 1920 -770 2600 -770 {lab=VSS}
N 2600 -770 3160 -770 {lab=VSS}
N 3160 -770 3460 -770 {lab=VSS}
N 3460 -770 3720 -770 {lab=VSS}
N 3720 -770 3900 -770 {lab=VSS}
N 3900 -770 4120 -770 {lab=VSS}
C {ditlok_vco_stage.sym} 1440 -940 0 0 {name=XS1}
C {devices/lab_pin.sym} 1340 -960 0 0 {name=l13 lab=PB}
C {devices/lab_pin.sym} 1340 -940 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 1340 -920 0 0 {name=l15 lab=VREG}
C {devices/lab_pin.sym} 1340 -900 0 0 {name=l16 lab=VSS}
C {ditlok_vco_stage.sym} 1780 -940 0 0 {name=XS2}
C {devices/lab_pin.sym} 1680 -960 0 0 {name=l17 lab=PB}
C {devices/lab_pin.sym} 1680 -940 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 1680 -920 0 0 {name=l19 lab=VREG}
C {devices/lab_pin.sym} 1680 -900 0 0 {name=l20 lab=VSS}
C {ditlok_vco_stage.sym} 2120 -940 0 0 {name=XS3}
C {devices/lab_pin.sym} 2020 -960 0 0 {name=l21 lab=PB}
C {devices/lab_pin.sym} 2020 -940 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 2020 -920 0 0 {name=l23 lab=VREG}
C {devices/lab_pin.sym} 2020 -900 0 0 {name=l24 lab=VSS}
C {ditlok_vco_stage.sym} 2460 -940 0 0 {name=XS4}
C {devices/lab_pin.sym} 2360 -960 0 0 {name=l25 lab=PB}
C {devices/lab_pin.sym} 2360 -940 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 2360 -920 0 0 {name=l27 lab=VREG}
C {devices/lab_pin.sym} 2360 -900 0 0 {name=l28 lab=VSS}
C {ditlok_vco_stage.sym} 2800 -940 0 0 {name=XS5}
C {devices/lab_pin.sym} 2700 -960 0 0 {name=l29 lab=PB}
C {devices/lab_pin.sym} 2700 -940 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 2700 -920 0 0 {name=l31 lab=VREG}
C {devices/lab_pin.sym} 2700 -900 0 0 {name=l32 lab=VSS}
N 1540 -980 1580 -980 {lab=N1}
N 1580 -980 1680 -980 {lab=N1}
C {devices/lab_wire.sym} 1640 -980 0 0 {name=l40 lab=N1}
N 1880 -980 1920 -980 {lab=N2}
N 1920 -980 2020 -980 {lab=N2}
C {devices/lab_wire.sym} 1980 -980 0 0 {name=l41 lab=N2}
N 2220 -980 2260 -980 {lab=N3}
N 2260 -980 2360 -980 {lab=N3}
C {devices/lab_wire.sym} 2320 -980 0 0 {name=l42 lab=N3}
N 2560 -980 2600 -980 {lab=N4}
N 2600 -980 2700 -980 {lab=N4}
C {devices/lab_wire.sym} 2660 -980 0 0 {name=l43 lab=N4}
N 2900 -980 2940 -980 {lab=N5}
N 2940 -980 3000 -980 {lab=N5}
N 3000 -980 3100 -980 {lab=N5}
N 3000 -980 3000 -720 {lab=N5}
N 3000 -720 1280 -720 {lab=N5}
N 1280 -720 1280 -980 {lab=N5}
N 1280 -980 1340 -980 {lab=N5}
C {devices/lab_wire.sym} 2140 -720 0 0 {name=l44 lab=N5}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -1040 0 0 {name=MF1
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1540 -1040 0 0 {name=l33 lab=EN}
N 1580 -1100 1580 -1070 {lab=VREG}
N 1580 -1070 1580 -1040 {lab=VREG}
N 1580 -1010 1580 -980 {lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -830 0 0 {name=MF2
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1880 -830 0 0 {name=l34 lab=ENB}
N 1920 -980 1920 -860 {lab=N2}
N 1920 -830 1920 -800 {lab=VSS}
N 1920 -800 1920 -770 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -1040 0 0 {name=MF3
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1040 0 0 {name=l35 lab=EN}
N 2260 -1100 2260 -1070 {lab=VREG}
N 2260 -1070 2260 -1040 {lab=VREG}
N 2260 -1010 2260 -980 {lab=N3}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -830 0 0 {name=MF4
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2560 -830 0 0 {name=l36 lab=ENB}
N 2600 -980 2600 -860 {lab=N4}
N 2600 -830 2600 -800 {lab=VSS}
N 2600 -800 2600 -770 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -1040 0 0 {name=MF5
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2900 -1040 0 0 {name=l37 lab=EN}
N 2940 -1100 2940 -1070 {lab=VREG}
N 2940 -1070 2940 -1040 {lab=VREG}
N 2940 -1010 2940 -980 {lab=N5}
T {Minimum-size clamps. With both starve biases off in power-down
they hold every ring node at a defined level, and N1 = N5 = 1 makes
the first stage fall at once when EN rises, so start-up is immediate.} 1340 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -1040 0 0 {name=MR1P
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3140 -920 0 0 {name=MR1N
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 3120 -1040 3100 -1040 {lab=N5}
N 3100 -1040 3100 -980 {lab=N5}
N 3100 -980 3100 -920 {lab=N5}
N 3100 -920 3120 -920 {lab=N5}
N 3160 -1100 3160 -1070 {lab=VREG}
N 3160 -1070 3160 -1040 {lab=VREG}
N 3160 -1010 3160 -980 {lab=O1}
N 3160 -980 3160 -950 {lab=O1}
N 3160 -920 3160 -890 {lab=VSS}
N 3160 -890 3160 -770 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -1040 0 0 {name=MR2P
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3440 -920 0 0 {name=MR2N
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 3420 -1040 3400 -1040 {lab=O1}
N 3400 -1040 3400 -980 {lab=O1}
N 3400 -980 3400 -920 {lab=O1}
N 3400 -920 3420 -920 {lab=O1}
N 3460 -1100 3460 -1070 {lab=VREG}
N 3460 -1070 3460 -1040 {lab=VREG}
N 3460 -1010 3460 -980 {lab=O2}
N 3460 -980 3460 -950 {lab=O2}
N 3460 -920 3460 -890 {lab=VSS}
N 3460 -890 3460 -770 {lab=VSS}
N 3160 -980 3400 -980 {lab=O1}
C {devices/lab_wire.sym} 3320 -980 0 0 {name=l45 lab=O1}
N 3460 -980 3640 -980 {lab=O2}
C {devices/lab_wire.sym} 3560 -980 0 0 {name=l46 lab=O2}
C {sky130_fd_pr/pfet_01v8.sym} 3740 -1040 0 1 {name=MS2P
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -880 0 0 {name=MS2N
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 3640 -980 3640 -880 {lab=O2}
N 3640 -880 3680 -880 {lab=O2}
C {devices/lab_pin.sym} 3640 -1140 0 0 {name=l55 lab=VDD}
N 3640 -1140 3720 -1140 {lab=VDD}
N 3720 -1140 3900 -1140 {lab=VDD}
N 3900 -1140 4120 -1140 {lab=VDD}
N 3720 -1140 3720 -1070 {lab=VDD}
N 3720 -1070 3720 -1040 {lab=VDD}
N 3720 -1010 3720 -960 {lab=X2}
N 3720 -960 3720 -910 {lab=X2}
C {devices/lab_wire.sym} 3720 -935 0 1 {name=l56 lab=X2}
N 3720 -880 3720 -850 {lab=VSS}
N 3720 -850 3720 -770 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3880 -1040 0 0 {name=MS1P
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3880 -880 0 0 {name=MS1N
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3860 -880 0 0 {name=l57 lab=O1}
N 3900 -1140 3900 -1070 {lab=VDD}
N 3900 -1070 3900 -1040 {lab=VDD}
N 3900 -1010 3900 -1000 {lab=X1}
N 3900 -1000 3900 -950 {lab=X1}
N 3900 -950 3900 -910 {lab=X1}
N 3900 -880 3900 -850 {lab=VSS}
N 3900 -850 3900 -770 {lab=VSS}
N 3760 -1040 3760 -1000 {lab=X1}
N 3760 -1000 3900 -1000 {lab=X1}
N 3860 -1040 3860 -960 {lab=X2}
N 3860 -960 3720 -960 {lab=X2}
N 3900 -950 4060 -950 {lab=X1}
C {devices/lab_wire.sym} 3980 -950 0 0 {name=l58 lab=X1}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -1040 0 0 {name=MR3P
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -920 0 0 {name=MR3N
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 4080 -1040 4060 -1040 {lab=X1}
N 4060 -1040 4060 -950 {lab=X1}
N 4060 -950 4060 -920 {lab=X1}
N 4060 -920 4080 -920 {lab=X1}
N 4120 -1140 4120 -1070 {lab=VDD}
N 4120 -1070 4120 -1040 {lab=VDD}
N 4120 -1010 4120 -980 {lab=CLK}
N 4120 -980 4120 -950 {lab=CLK}
N 4120 -920 4120 -890 {lab=VSS}
N 4120 -890 4120 -770 {lab=VSS}
N 4120 -980 4240 -980 {lab=CLK}
T {Restorer on VREG, minimum size. It adds
under 1 fF to N5. O1 and O2 swing from
VSS to VREG.} 3040 -745 0 0 0.2 0.2 {}
T {Buffer first stage, minimum size.} 3340 -745 0 0 0.2 0.2 {}
T {Level shifter to VDD. The W 1 pull-downs,
driven from VREG, overpower the minimum
cross-coupled loads.} 3620 -745 0 0 0.2 0.2 {}
T {Output driver for about 30 fF (clkbuf_4 and
clkbuf_1 inputs, divider, 20 fF of wire).
N5 is held at VREG in power-down, so X1 is
high and CLK low.} 3980 -745 0 0 0.2 0.2 {}
