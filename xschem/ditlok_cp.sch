v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ---------------------------------------------------------------------------
* ditlok_cp.sch -- current-steering charge pump with dump buffer
* ---------------------------------------------------------------------------
* typed out by xschem/gen/cp_lf.tcl; edit that script, not this file} -400 -1300 0 0 0.35 0.35 {}
C {devices/ipin.sym} -400 -1000 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -400 -960 0 0 {name=p2 lab=UPB}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=DN}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=DNB}
C {devices/iopin.sym} -400 -840 0 0 {name=p5 lab=IREF}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=OUT}
C {devices/opin.sym} -400 -760 0 0 {name=p7 lab=VTRK}
C {devices/ipin.sym} -400 -720 0 0 {name=p8 lab=VFB}
C {devices/opin.sym} -400 -680 0 0 {name=p9 lab=IBAND}
C {devices/opin.sym} -400 -640 0 0 {name=p10 lab=IBASE}
C {devices/iopin.sym} -400 -600 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p12 lab=VSS}
C {ditlok_cp_core.sym} 0 0 0 0 {name=xcore}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l13 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l14 sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l15 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} -100 0 0 0 {name=l16 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} -100 20 0 0 {name=l17 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 100 -60 0 1 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l19 sig_type=std_logic lab=VTRK}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l20 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 100 0 0 1 {name=l21 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 100 20 0 1 {name=l22 sig_type=std_logic lab=IBAND}
C {devices/lab_pin.sym} 100 40 0 1 {name=l23 sig_type=std_logic lab=IBASE}
C {devices/lab_pin.sym} -100 40 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -100 60 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {ditlok_cp_buf.sym} 500 0 0 0 {name=xbuf}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l26 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l27 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l28 sig_type=std_logic lab=VTRK}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l29 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 400 10 0 0 {name=l30 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 400 30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 50 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {The buffer holds the dump node at OUT, so the steering
nodes see no step when a pulse starts or ends.} -400 250 0 0 0.2 0.2 {}
T {VFB is tied to VTRK one level up, so that a testbench can
open the buffer's loop in the drawn cell.} -400 330 0 0 0.2 0.2 {}
