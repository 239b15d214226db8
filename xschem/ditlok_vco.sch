v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_vco.sch -- band-switched current-starved ring oscillator
* ---------------------------------------------------------------------------} -800 -1200 0 0 0.35 0.35 {}
C {devices/ipin.sym} -800 -1080 0 0 {name=p1 lab=VCTRL}
C {devices/ipin.sym} -800 -1040 0 0 {name=p2 lab=B0}
C {devices/ipin.sym} -800 -1000 0 0 {name=p3 lab=B1}
C {devices/ipin.sym} -800 -960 0 0 {name=p4 lab=B2}
C {devices/ipin.sym} -800 -920 0 0 {name=p5 lab=B3}
C {devices/iopin.sym} -800 -880 0 0 {name=p6 lab=IBAND}
C {devices/iopin.sym} -800 -840 0 0 {name=p7 lab=IBASE}
C {devices/ipin.sym} -800 -800 0 0 {name=p8 lab=EN}
C {devices/opin.sym} -800 -760 0 0 {name=p9 lab=CLK}
C {devices/iopin.sym} -800 -720 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -800 -680 0 0 {name=p11 lab=VSS}
T {---- Enable ------------------------------------------------------------} -600 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -700 0 0 {name=MENP
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -380 -730 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} -380 -670 0 1 {name=l3 lab=ENB}
C {devices/lab_pin.sym} -380 -700 0 1 {name=l4 lab=VDD}
T {ENB inverter, minimum size.} -340 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -600 0 0 {name=MENN
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -380 -630 0 1 {name=l5 lab=ENB}
C {devices/lab_pin.sym} -420 -600 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} -380 -570 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -380 -600 0 1 {name=l8 lab=VSS}
T {ENB inverter, minimum size.} -340 -620 0 0 0.2 0.2 {}
T {---- Summing diode and V-to-I --------------------------------------------} -40 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=MPD
L=0.5
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l11 lab=PB}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l12 lab=VDD}
T {PMOS diode carrying the summed current.
Same size as the starve sources (1:1).
Low threshold leaves about 0.85 V at PB
for the sinks at ss_1v62_m40.} 60 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MPU
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l15 lab=PB}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l16 lab=VDD}
T {Pulls PB to VDD in power-down, so every
starve source turns off. Minimum size.} 460 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -580 0 0 {name=MSW
L=0.15
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l17 lab=PB}
C {devices/lab_pin.sym} -20 -580 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l19 lab=SUM}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l20 lab=VSS}
T {Enable switch in the summed path. Opens in
power-down so the sinks draw nothing through
MPU. Low threshold and W 4 because its source
sits near 0.8 V at ss_1v62_m40.} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -460 0 0 {name=MV
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l21 lab=SUM}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l22 lab=VCTRL}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l23 lab=VS}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l24 lab=VSS}
T {V-to-I source. Low threshold so it still
conducts at VCTRL 0.45 V at ss_1v62_m40.
Gate only, VCTRL draws no DC current.} 60 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -400 0 0 {name=RV
L=47
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l25 lab=VS}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l27 lab=VSS}
T {Degeneration, about 23.5 kOhm. Sets Kvco near
75 MHz/V at code 8 and typical, extracted. Kvco scales as 1/R, so
Ip R1 Kvco holds over the resistor corners.} 340 -430 0 0 0.2 0.2 {}
T {---- Base and band references ---------------------------------------------} 760 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=MBD
L=2
W=1
nf=1 mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l28 lab=IBASE}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l29 lab=IBASE}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l31 lab=VSS}
T {IBASE receiver, nine units of 1/2.
Holds the pin near 0.66 V (0.72 V at
ss_1v62_m40).} 860 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -460 0 0 {name=MBM
L=2
W=1
nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -490 0 1 {name=l32 lab=SUM}
C {devices/lab_pin.sym} 780 -460 0 0 {name=l33 lab=IBASE}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 820 -460 0 1 {name=l35 lab=VSS}
T {Base current, 4/9 of IBASE (2.2 uA).
Places 64 MHz near code 8 at VCTRL 0.8 V.} 860 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -600 0 0 {name=MLD
L=4
W=2
nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l36 lab=IBAND}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l37 lab=IBAND}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l39 lab=VSS}
T {IBAND receiver, five units of the leg
device, so a leg carries IBAND/5.} 1360 -640 0 0 0.2 0.2 {}
T {---- Band legs (1, 2, 4 and 8 units) --------------------------------------} -40 -320 0 0 0.3 0.3 {}
C {ditlok_vco_leg.sym} 100 -200 0 0 {name=XL0}
C {devices/lab_pin.sym} 200 -240 0 1 {name=l40 lab=SUM}
C {devices/lab_pin.sym} 0 -240 0 0 {name=l41 lab=IBAND}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l42 lab=B0}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l43 lab=VSS}
C {ditlok_vco_leg.sym} 350 -200 0 0 {name=XL1A}
C {devices/lab_pin.sym} 450 -240 0 1 {name=l44 lab=SUM}
C {devices/lab_pin.sym} 250 -240 0 0 {name=l45 lab=IBAND}
C {devices/lab_pin.sym} 250 -220 0 0 {name=l46 lab=B1}
C {devices/lab_pin.sym} 250 -200 0 0 {name=l47 lab=VSS}
C {ditlok_vco_leg.sym} 600 -200 0 0 {name=XL1B}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l48 lab=SUM}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l49 lab=IBAND}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l50 lab=B1}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l51 lab=VSS}
C {ditlok_vco_leg.sym} 850 -200 0 0 {name=XL2A}
C {devices/lab_pin.sym} 950 -240 0 1 {name=l52 lab=SUM}
C {devices/lab_pin.sym} 750 -240 0 0 {name=l53 lab=IBAND}
C {devices/lab_pin.sym} 750 -220 0 0 {name=l54 lab=B2}
C {devices/lab_pin.sym} 750 -200 0 0 {name=l55 lab=VSS}
C {ditlok_vco_leg.sym} 1100 -200 0 0 {name=XL2B}
C {devices/lab_pin.sym} 1200 -240 0 1 {name=l56 lab=SUM}
C {devices/lab_pin.sym} 1000 -240 0 0 {name=l57 lab=IBAND}
C {devices/lab_pin.sym} 1000 -220 0 0 {name=l58 lab=B2}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l59 lab=VSS}
C {ditlok_vco_leg.sym} 1350 -200 0 0 {name=XL2C}
C {devices/lab_pin.sym} 1450 -240 0 1 {name=l60 lab=SUM}
C {devices/lab_pin.sym} 1250 -240 0 0 {name=l61 lab=IBAND}
C {devices/lab_pin.sym} 1250 -220 0 0 {name=l62 lab=B2}
C {devices/lab_pin.sym} 1250 -200 0 0 {name=l63 lab=VSS}
C {ditlok_vco_leg.sym} 1600 -200 0 0 {name=XL2D}
C {devices/lab_pin.sym} 1700 -240 0 1 {name=l64 lab=SUM}
C {devices/lab_pin.sym} 1500 -240 0 0 {name=l65 lab=IBAND}
C {devices/lab_pin.sym} 1500 -220 0 0 {name=l66 lab=B2}
C {devices/lab_pin.sym} 1500 -200 0 0 {name=l67 lab=VSS}
C {ditlok_vco_leg.sym} 100 -50 0 0 {name=XL3A}
C {devices/lab_pin.sym} 200 -90 0 1 {name=l68 lab=SUM}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l69 lab=IBAND}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l70 lab=B3}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l71 lab=VSS}
C {ditlok_vco_leg.sym} 350 -50 0 0 {name=XL3B}
C {devices/lab_pin.sym} 450 -90 0 1 {name=l72 lab=SUM}
C {devices/lab_pin.sym} 250 -90 0 0 {name=l73 lab=IBAND}
C {devices/lab_pin.sym} 250 -70 0 0 {name=l74 lab=B3}
C {devices/lab_pin.sym} 250 -50 0 0 {name=l75 lab=VSS}
C {ditlok_vco_leg.sym} 600 -50 0 0 {name=XL3C}
C {devices/lab_pin.sym} 700 -90 0 1 {name=l76 lab=SUM}
C {devices/lab_pin.sym} 500 -90 0 0 {name=l77 lab=IBAND}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l78 lab=B3}
C {devices/lab_pin.sym} 500 -50 0 0 {name=l79 lab=VSS}
C {ditlok_vco_leg.sym} 850 -50 0 0 {name=XL3D}
C {devices/lab_pin.sym} 950 -90 0 1 {name=l80 lab=SUM}
C {devices/lab_pin.sym} 750 -90 0 0 {name=l81 lab=IBAND}
C {devices/lab_pin.sym} 750 -70 0 0 {name=l82 lab=B3}
C {devices/lab_pin.sym} 750 -50 0 0 {name=l83 lab=VSS}
C {ditlok_vco_leg.sym} 1100 -50 0 0 {name=XL3E}
C {devices/lab_pin.sym} 1200 -90 0 1 {name=l84 lab=SUM}
C {devices/lab_pin.sym} 1000 -90 0 0 {name=l85 lab=IBAND}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l86 lab=B3}
C {devices/lab_pin.sym} 1000 -50 0 0 {name=l87 lab=VSS}
C {ditlok_vco_leg.sym} 1350 -50 0 0 {name=XL3F}
C {devices/lab_pin.sym} 1450 -90 0 1 {name=l88 lab=SUM}
C {devices/lab_pin.sym} 1250 -90 0 0 {name=l89 lab=IBAND}
C {devices/lab_pin.sym} 1250 -70 0 0 {name=l90 lab=B3}
C {devices/lab_pin.sym} 1250 -50 0 0 {name=l91 lab=VSS}
C {ditlok_vco_leg.sym} 1600 -50 0 0 {name=XL3G}
C {devices/lab_pin.sym} 1700 -90 0 1 {name=l92 lab=SUM}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l93 lab=IBAND}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l94 lab=B3}
C {devices/lab_pin.sym} 1500 -50 0 0 {name=l95 lab=VSS}
C {ditlok_vco_leg.sym} 1850 -50 0 0 {name=XL3H}
C {devices/lab_pin.sym} 1950 -90 0 1 {name=l96 lab=SUM}
C {devices/lab_pin.sym} 1750 -90 0 0 {name=l97 lab=IBAND}
C {devices/lab_pin.sym} 1750 -70 0 0 {name=l98 lab=B3}
C {devices/lab_pin.sym} 1750 -50 0 0 {name=l99 lab=VSS}
T {One leg cell repeated 15 times, never with m, so every
leg has its own mismatch draw.} -40 20 0 0 0.2 0.2 {}
T {---- NMOS starve bias -----------------------------------------------------} 1760 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -700 0 0 {name=MPN
L=0.5
W=8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l101 lab=PB}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l102 lab=NB}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l103 lab=VDD}
T {1:1 copy of the summed current into the
NMOS diode.} 1860 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -580 0 0 {name=MND
L=1
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -610 0 1 {name=l104 lab=NB}
C {devices/lab_pin.sym} 1780 -580 0 0 {name=l105 lab=NB}
C {devices/lab_pin.sym} 1820 -550 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1820 -580 0 1 {name=l107 lab=VSS}
T {NMOS diode, same size as the starve sinks.} 1860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -580 0 0 {name=MNP
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -610 0 1 {name=l108 lab=NB}
C {devices/lab_pin.sym} 2180 -580 0 0 {name=l109 lab=ENB}
C {devices/lab_pin.sym} 2220 -550 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 2220 -580 0 1 {name=l111 lab=VSS}
T {Grounds NB in power-down. Minimum size.} 2260 -610 0 0 0.2 0.2 {}
T {---- Ring ------------------------------------------------------------------} -40 140 0 0 0.3 0.3 {}
C {ditlok_vco_stage.sym} 100 300 0 0 {name=XS1}
C {devices/lab_pin.sym} 0 260 0 0 {name=l112 lab=N5}
C {devices/lab_pin.sym} 200 260 0 1 {name=l113 lab=N1}
C {devices/lab_pin.sym} 0 280 0 0 {name=l114 lab=PB}
C {devices/lab_pin.sym} 0 300 0 0 {name=l115 lab=NB}
C {devices/lab_pin.sym} 0 320 0 0 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 0 340 0 0 {name=l117 lab=VSS}
C {ditlok_vco_stage.sym} 400 300 0 0 {name=XS2}
C {devices/lab_pin.sym} 300 260 0 0 {name=l118 lab=N1}
C {devices/lab_pin.sym} 500 260 0 1 {name=l119 lab=N2}
C {devices/lab_pin.sym} 300 280 0 0 {name=l120 lab=PB}
C {devices/lab_pin.sym} 300 300 0 0 {name=l121 lab=NB}
C {devices/lab_pin.sym} 300 320 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 300 340 0 0 {name=l123 lab=VSS}
C {ditlok_vco_stage.sym} 700 300 0 0 {name=XS3}
C {devices/lab_pin.sym} 600 260 0 0 {name=l124 lab=N2}
C {devices/lab_pin.sym} 800 260 0 1 {name=l125 lab=N3}
C {devices/lab_pin.sym} 600 280 0 0 {name=l126 lab=PB}
C {devices/lab_pin.sym} 600 300 0 0 {name=l127 lab=NB}
C {devices/lab_pin.sym} 600 320 0 0 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 600 340 0 0 {name=l129 lab=VSS}
C {ditlok_vco_stage.sym} 1000 300 0 0 {name=XS4}
C {devices/lab_pin.sym} 900 260 0 0 {name=l130 lab=N3}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l131 lab=N4}
C {devices/lab_pin.sym} 900 280 0 0 {name=l132 lab=PB}
C {devices/lab_pin.sym} 900 300 0 0 {name=l133 lab=NB}
C {devices/lab_pin.sym} 900 320 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 900 340 0 0 {name=l135 lab=VSS}
C {ditlok_vco_stage.sym} 1300 300 0 0 {name=XS5}
C {devices/lab_pin.sym} 1200 260 0 0 {name=l136 lab=N4}
C {devices/lab_pin.sym} 1400 260 0 1 {name=l137 lab=N5}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l138 lab=PB}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l139 lab=NB}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 1200 340 0 0 {name=l141 lab=VSS}
T {---- Power-down state (N1 N3 N5 high, N2 N4 low) ----------------------} -40 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MF1
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} -20 540 0 0 {name=l143 lab=EN}
C {devices/lab_pin.sym} 20 570 0 1 {name=l144 lab=N1}
C {devices/lab_pin.sym} 20 540 0 1 {name=l145 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 540 0 0 {name=MF2
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 1 {name=l146 lab=N2}
C {devices/lab_pin.sym} 280 540 0 0 {name=l147 lab=ENB}
C {devices/lab_pin.sym} 320 570 0 1 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 320 540 0 1 {name=l149 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 540 0 0 {name=MF3
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 580 540 0 0 {name=l151 lab=EN}
C {devices/lab_pin.sym} 620 570 0 1 {name=l152 lab=N3}
C {devices/lab_pin.sym} 620 540 0 1 {name=l153 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 540 0 0 {name=MF4
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 510 0 1 {name=l154 lab=N4}
C {devices/lab_pin.sym} 880 540 0 0 {name=l155 lab=ENB}
C {devices/lab_pin.sym} 920 570 0 1 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 920 540 0 1 {name=l157 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 540 0 0 {name=MF5
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l159 lab=EN}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l160 lab=N5}
C {devices/lab_pin.sym} 1220 540 0 1 {name=l161 lab=VDD}
T {Minimum-size clamps. With both starve biases off in power-down
they hold every ring node at a defined level, and N1 = N5 = 1 makes
the first stage fall at once when EN rises, so start-up is immediate.} -40 610 0 0 0.2 0.2 {}
T {---- Level restorer and output buffer ---------------------------------} -40 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MR1P
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l162 lab=VDD}
C {devices/lab_pin.sym} -20 840 0 0 {name=l163 lab=N5}
C {devices/lab_pin.sym} 20 870 0 1 {name=l164 lab=O1}
C {devices/lab_pin.sym} 20 840 0 1 {name=l165 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MR1N
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 1 {name=l166 lab=O1}
C {devices/lab_pin.sym} -20 940 0 0 {name=l167 lab=N5}
C {devices/lab_pin.sym} 20 970 0 1 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 20 940 0 1 {name=l169 lab=VSS}
T {Restorer, minimum size. It adds under 1 fF
to N5 and its crossover current on the slow
ring edge stays near 5 uA.} 60 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 840 0 0 {name=MR2P
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 810 0 1 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 380 840 0 0 {name=l171 lab=O1}
C {devices/lab_pin.sym} 420 870 0 1 {name=l172 lab=O2}
C {devices/lab_pin.sym} 420 840 0 1 {name=l173 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 940 0 0 {name=MR2N
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 910 0 1 {name=l174 lab=O2}
C {devices/lab_pin.sym} 380 940 0 0 {name=l175 lab=O1}
C {devices/lab_pin.sym} 420 970 0 1 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 420 940 0 1 {name=l177 lab=VSS}
T {Buffer first stage, minimum size.} 460 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 840 0 0 {name=MR3P
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 810 0 1 {name=l178 lab=VDD}
C {devices/lab_pin.sym} 780 840 0 0 {name=l179 lab=O2}
C {devices/lab_pin.sym} 820 870 0 1 {name=l180 lab=CLK}
C {devices/lab_pin.sym} 820 840 0 1 {name=l181 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 940 0 0 {name=MR3N
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 910 0 1 {name=l182 lab=CLK}
C {devices/lab_pin.sym} 780 940 0 0 {name=l183 lab=O2}
C {devices/lab_pin.sym} 820 970 0 1 {name=l184 lab=VSS}
C {devices/lab_pin.sym} 820 940 0 1 {name=l185 lab=VSS}
T {Output driver for about 30 fF (clkbuf_4 and
clkbuf_1 inputs, divider, 20 fF of wire).
Three inversions from N5 leave CLK low in
power-down.} 860 800 0 0 0.2 0.2 {}
