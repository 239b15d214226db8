v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_cp.sch -- current-steering charge pump with dump buffer
* ---------------------------------------------------------------------------} -200 -320 0 0 0.35 0.35 {}
C {devices/ipin.sym} -160 -60 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -160 -40 0 0 {name=p2 lab=UPB}
C {devices/ipin.sym} -160 -20 0 0 {name=p3 lab=DN}
C {devices/ipin.sym} -160 0 0 0 {name=p4 lab=DNB}
C {devices/iopin.sym} -160 20 0 1 {name=p5 lab=IREF}
C {devices/iopin.sym} 700 -160 0 0 {name=p6 lab=OUT}
C {devices/opin.sym} 700 -60 0 0 {name=p7 lab=VTRK}
C {devices/ipin.sym} 300 -40 0 0 {name=p8 lab=VFB}
C {devices/opin.sym} 700 120 0 0 {name=p9 lab=IBAND}
C {devices/opin.sym} 700 140 0 0 {name=p10 lab=IBASE}
C {devices/iopin.sym} -160 40 0 1 {name=p11 lab=VDD}
C {devices/iopin.sym} -160 60 0 1 {name=p12 lab=VSS}
C {ditlok_cp_core.sym} 0 0 0 0 {name=xcore}
C {ditlok_cp_buf.sym} 460 -10 0 0 {name=xbuf}
C {devices/lab_pin.sym} 360 20 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 40 0 0 {name=l14 sig_type=std_logic lab=VSS}

N -160 -60 -100 -60 {lab=UP}
N -160 -40 -100 -40 {lab=UPB}
N -160 -20 -100 -20 {lab=DN}
N -160 0 -100 0 {lab=DNB}
N -160 20 -100 20 {lab=IREF}
N -160 40 -100 40 {lab=VDD}
N -160 60 -100 60 {lab=VSS}
N 100 -60 120 -60 {lab=OUT}
N 120 -60 360 -60 {lab=OUT}
N 120 -160 120 -60 {lab=OUT}
N 120 -160 700 -160 {lab=OUT}
N 100 -40 140 -40 {lab=VTRK}
N 140 -100 140 -40 {lab=VTRK}
N 140 -100 600 -100 {lab=VTRK}
N 600 -100 600 -60 {lab=VTRK}
N 560 -60 600 -60 {lab=VTRK}
N 600 -60 700 -60 {lab=VTRK}
N 300 -40 360 -40 {lab=VFB}
N 100 -20 360 -20 {lab=TB}
N 100 0 360 0 {lab=PG}
N 100 20 160 20 {lab=IBAND}
N 160 20 160 120 {lab=IBAND}
N 160 120 700 120 {lab=IBAND}
N 100 40 130 40 {lab=IBASE}
N 130 40 130 140 {lab=IBASE}
N 130 140 700 140 {lab=IBASE}
C {devices/lab_wire.sym} 300 -20 0 0 {name=l15 sig_type=std_logic lab=TB text_size_0=0.2}
C {devices/lab_wire.sym} 300 0 0 0 {name=l16 sig_type=std_logic lab=PG text_size_0=0.2}

T {The buffer holds the dump node at OUT, so the steering
nodes see no step when a pulse starts or ends.} -200 200 0 0 0.2 0.2 {}
T {VFB is tied to VTRK one level up, so that a testbench can
open the buffer's loop in the drawn cell.} -200 250 0 0 0.2 0.2 {}
