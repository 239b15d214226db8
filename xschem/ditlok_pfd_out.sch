v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_pfd_out.sch -- complementary pump switch driver
* ---------------------------------------------------------------------------} 0 -300 0 0 0.35 0.35 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 920 0 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} 920 300 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} 0 -120 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 500 0 1 {name=p5 lab=VSS}
T {The always-on transmission gate matches the first inverter,
so OUT and OUTB cross within a few ps of each other.} 0 -220 0 0 0.2 0.2 {}
N 0 -120 220 -120 {lab=VDD}
N 220 -120 520 -120 {lab=VDD}
C {devices/lab_pin.sym} 180 120 0 0 {name=l1 lab=VSS}
N 180 120 220 120 {lab=VSS}
N 220 120 520 120 {lab=VSS}
N 0 0 100 0 {lab=IN}
N 100 0 160 0 {lab=IN}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M1
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M2
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 180 -60 160 -60 {lab=IN}
N 160 -60 160 0 {lab=IN}
N 160 0 160 60 {lab=IN}
N 160 60 180 60 {lab=IN}
N 220 -120 220 -90 {lab=VDD}
N 220 -90 220 -60 {lab=VDD}
N 220 -30 220 0 {lab=INB}
N 220 0 220 30 {lab=INB}
N 220 60 220 90 {lab=VSS}
N 220 90 220 120 {lab=VSS}
T {Minimum, drives one inverter.} 140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=M3
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M4
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 480 -60 460 -60 {lab=INB}
N 460 -60 460 0 {lab=INB}
N 460 0 460 60 {lab=INB}
N 460 60 480 60 {lab=INB}
N 520 -120 520 -90 {lab=VDD}
N 520 -90 520 -60 {lab=VDD}
N 520 -30 520 0 {lab=OUT}
N 520 0 520 30 {lab=OUT}
N 520 60 520 90 {lab=VSS}
N 520 90 520 120 {lab=VSS}
N 220 0 460 0 {lab=INB}
C {devices/lab_wire.sym} 400 0 0 0 {name=l2 lab=INB}
N 520 0 920 0 {lab=OUT}
T {Drives 10 to 20 fF of switch gate.} 440 -160 0 0 0.2 0.2 {}
N 100 0 100 420 {lab=IN}
N 100 420 220 420 {lab=IN}
N 220 420 460 420 {lab=IN}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=M5
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 360 2 1 {name=M6
L=0.15
W=1.26
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 180 360 0 0 {name=l3 lab=VDD}
N 220 330 220 300 {lab=MID}
N 220 300 460 300 {lab=MID}
N 460 330 460 300 {lab=MID}
N 460 300 660 300 {lab=MID}
C {devices/lab_wire.sym} 600 300 0 0 {name=l4 lab=MID}
N 220 390 220 420 {lab=IN}
N 460 390 460 420 {lab=IN}
N 220 360 340 360 {lab=VSS}
N 340 360 420 360 {lab=VSS}
N 340 360 340 400 {lab=VSS}
C {devices/lab_pin.sym} 340 400 0 0 {name=l5 lab=VSS}
N 460 360 540 360 {lab=VDD}
C {devices/lab_pin.sym} 540 360 0 1 {name=l6 lab=VDD}
T {M5 matches the first inverter's delay.
M6 is wide: it sets the OUT-to-OUTB
skew near 0 at tt.} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 240 0 0 {name=M7
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=M8
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 680 240 660 240 {lab=MID}
N 660 240 660 300 {lab=MID}
N 660 300 660 360 {lab=MID}
N 660 360 680 360 {lab=MID}
N 720 180 720 210 {lab=VDD}
N 720 210 720 240 {lab=VDD}
N 720 270 720 300 {lab=OUTB}
N 720 300 720 330 {lab=OUTB}
N 720 360 720 390 {lab=VSS}
N 720 390 720 500 {lab=VSS}
C {devices/lab_pin.sym} 720 180 0 0 {name=l7 lab=VDD}
N 720 300 920 300 {lab=OUTB}
N 0 500 720 500 {lab=VSS}
T {Same as the OUT driver.} 760 400 0 0 0.2 0.2 {}
