* Ditlok loop filter impedance
* ---------------------------------------------------------------------------
* lfz.sp -- impedance of the loop filter seen by the pump
* ---------------------------------------------------------------------------

* Hold switches open, VTRK and VCAL at the calibration voltage. A 1 GOhm
* bench resistor sets the DC level of VCTRL. Its share of |Z| is 0.3% at
* 1 kHz, and it adds about 0.3% to the real part near 10 kHz, where R1 is
* read.
vsupply vdd   0 {vdd}
vcal    vcal  0 0.8
vtrk    vtrk  0 0.8
vcal_lo cal   0 0
vcal_hi calb  0 {vdd}
rbias   vctrl vcal 1g
iprobe  0 vctrl dc 0 ac 1

xlf vctrl vcal vtrk cal calb vdd 0 ditlok_lf

.ac dec 20 1k 100meg

.control
run
let zre = real(v(vctrl))
let zim = imag(v(vctrl))
wrdata lfz.dat zre zim
.endc

.end
