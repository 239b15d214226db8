* ---------------------------------------------------------------------------
* ditlok.spice -- PLL top level: leaves, band search, buffers
* ---------------------------------------------------------------------------

.subckt ditlok VDD VSS REF EN IREF VCAL CLK64 DONE BAND3 BAND2 BAND1 BAND0

* ---- Loop ------------------------------------------------------------------

xpfd  REFI FB RSTBA UP UPB DN DNB VDD VSS                 ditlok_pfd
xcp   UP UPB DN DNB IREF VCTRL VTRK VTRK IBAND IBASE VDD VSS    ditlok_cp
xlf   VCTRL VCAL VTRK CALA CALBA VDD VSS                   ditlok_lf
* VRS and VIF close the ring regulator and the V-to-I here; benches open them.
xvco  VCTRL B0A B1A B2A B3A IBAND IBASE ENA VCAL VREG VREG VIR VIR CLK VDD VSS ditlok_vco
xdiv  CLK RSTBA FB VDD VSS                                 ditlok_div8

* ---- Output buffer -----------------------------------------------------------

xclkout CLK VSS VSS VDD VDD CLK64 sky130_fd_sc_hd__clkbuf_4

* ---- Input buffers -------------------------------------------------------------

* REF reaches the PFD through one buffer and the search through another, so
* the search's clock pin does not load the comparison edge.
xrefpfd REF   VSS VSS VDD VDD REFI  sky130_fd_sc_hd__clkbuf_2
xreflog REF   VSS VSS VDD VDD REFL  sky130_fd_sc_hd__clkbuf_1
xenlog  EN    VSS VSS VDD VDD ENL   sky130_fd_sc_hd__buf_1
xenvco  EN    VSS VSS VDD VDD ENA   sky130_fd_sc_hd__buf_2
xcntclk CLK CNTENA VSS VSS VDD VDD VCLKL sky130_fd_sc_hd__and2_1

* ---- Band search ---------------------------------------------------------------

aref  [REFL VCLKL ENL] [refd vclkd end] bridge_in
asrch [refd vclkd end] [cald rstbd b3d b2d b1d b0d doned cntend] bandcal
aout  [cald rstbd b3d b2d b1d b0d doned cntend]
+     [CALL RSTBL B3L B2L B1L B0L DONEL CNTENA] bridge_out

.model bridge_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                             t_rise=80p t_fall=80p)
.model bandcal d_cosim (simulation="$ROOT/build/cosim/ditlok_bandcal.so" delay=300p)

* ---- Drivers to the analog ---------------------------------------------------------

xcalbuf  CALL  VSS VSS VDD VDD CALA  sky130_fd_sc_hd__buf_2
xcalinv  CALL  VSS VSS VDD VDD CALBA sky130_fd_sc_hd__inv_2
xrstbuf  RSTBL VSS VSS VDD VDD RSTBA sky130_fd_sc_hd__buf_2
xb0buf   B0L   VSS VSS VDD VDD B0A   sky130_fd_sc_hd__buf_2
xb1buf   B1L   VSS VSS VDD VDD B1A   sky130_fd_sc_hd__buf_2
xb2buf   B2L   VSS VSS VDD VDD B2A   sky130_fd_sc_hd__buf_2
xb3buf   B3L   VSS VSS VDD VDD B3A   sky130_fd_sc_hd__buf_2
xdonebuf DONEL VSS VSS VDD VDD DONE  sky130_fd_sc_hd__buf_2
xb0out   B0A   VSS VSS VDD VDD BAND0 sky130_fd_sc_hd__buf_1
xb1out   B1A   VSS VSS VDD VDD BAND1 sky130_fd_sc_hd__buf_1
xb2out   B2A   VSS VSS VDD VDD BAND2 sky130_fd_sc_hd__buf_1
xb3out   B3A   VSS VSS VDD VDD BAND3 sky130_fd_sc_hd__buf_1

* ---- Wire loads (estimates) -------------------------------------------------------

cwvctrl VCTRL VSS 40f
cwclk   CLK   VSS 20f
cwfb    FB    VSS 10f
cwref   REFI  VSS 10f
cwup    UP    VSS 8f
cwupb   UPB   VSS 8f
cwdn    DN    VSS 8f
cwdnb   DNB   VSS 8f
cwvtrk  VTRK  VSS 20f
cwiband IBAND VSS 10f
cwibase IBASE VSS 10f
cwcal   CALA  VSS 15f
cwcalb  CALBA VSS 15f
cwrstb  RSTBA VSS 10f

.ends ditlok
