Ditlok Design Review Record
===========================

1. Findings
-----------

The findings below come from the review of the plan that preceded design
work, in which concrete cases were worked through it by hand. The table
keeps each finding with its failing case, its severity, the fix that the
design carries, and the bench or run that covers it. Status gives the
latest result, with the run that produced it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Loop too slow at ss_1v62_m40 (14.6 us with 3.5 us of calibration);
       ringing at ff_1v98_125 with 40 MHz/V.
     - serious
     - Calibration fixed at 24 REF cycles. Ip 5 uA, R1 36 kOhm, C1 45 pF,
       C2 4.5 pF, Kvco near 70 MHz/V from a V-to-I degenerated with
       res_high_po.
     - Locked row t_lock on the lock bench at the three corners. The model's
       lock time at every crossing.
     - Met with the extracted core: t_lock 6.28, 6.78, 6.53 and 6.16 us at tt_1v80_27, ss_1v62_m40, ff_1v98_125 and ss_1v62_125_rl (whole sign-off run in CI). The model's lock time at every corner and crossing is in ``doc/records/lock_range.txt`` (``make records``).
   * - R2
     - Hold-switch leakage holds a static phase offset above 1 ns.
     - serious
     - Ip 5 uA. T-switches whose middle node VTRK follows VCTRL.
     - Project rows offset (lock bench, at most 0.4 ns) and hold_leak (lf
       bench, at most 10 nA), at every corner.
     - Met with the extracted core: offset at most 0.10 ns, leakage at most 0.18 nA (whole sign-off run in CI).
   * - R3
     - Charge sharing through a dump node held at VCAL.
     - serious
     - Dump node driven from VCTRL by a unity-gain buffer inside ditlok_cp.
     - Locked row cp_buffer_pm (cpbuf bench) and project row offset, at
       every corner.
     - Met on the extracted pump: buffer phase margin at least 71.3 degrees over 0.45 to 1.15 V (whole sign-off run in CI).
   * - R4
     - The loop starts with most of a cycle of phase error.
     - serious
     - Divider reset so that its first rising edge is the eighth VCO edge
       after release. PFD and divider released on one REF edge.
     - Project row first_pulse (lock bench, at most 25 ns) at every corner.
     - Met with the extracted core: first pulse at most 12.0 ns (ss_1v62_m40, whole sign-off run in CI).
   * - R5
     - 64 MHz cannot sit in the middle bands, and the top band falls short
       at slow, cold and 1.98 V.
     - serious
     - Fixed base current from IREF places 64 MHz near code 8.
     - Locked row band_overlap (bands bench) at three corners. The crossings
       run and the cal sweep over every crossing.
     - Met on the extracted VCO: overlap at least 7.1 counts, bands 8, 11, 8 and 8 chosen (whole sign-off run in CI). The bands bench on the extracted VCO at the crossings found 64 MHz between codes 6 and 11 (``doc/notes/vco.rst``).
   * - R6
     - Hold switches barely conduct at VCAL at ss_1v62_m40.
     - serious
     - Low-threshold T-switches sized near 1 kOhm at ss_1v62_m40. The first
       trial settles for two REF cycles.
     - Project row hold_settle (lf bench, at most 2 mV from 0 V and from
       1.15 V) at every corner. The relock run at ss_1v62_m40.
     - Met: settling at most 0.72 mV (ss_1v62_m40, whole sign-off run in CI). The relock and the 2 us and 5 us REF gaps ran again on the extracted core at ss_1v62_m40 and ff_1v98_125, and every run locked again (``make relock``, ``doc/notes/lock.rst``, 7).
   * - R7
     - The model and the transistors can pick different bands.
     - serious
     - The model bench starts the model's loop on the transistors' band and
       prints whether its own search agrees.
     - Locked row model_agree.
     - Met: at tt_1v80_27 the model, forced onto the transistors' band,
       locked in 8.030 us against 7.655 us for the extracted core, 4.9%
       apart (model bench of the CI run of 50bfbaf).
   * - R8
     - The overload rule has no margin and no row checks it.
     - serious
     - The search residual is at most one band step. The constants of R1
       leave room in the window.
     - Project row window_margin (pm bench, at least 20 mV) at every corner.
       The band steps over 30 mismatch samples at typical.
     - Met with the extracted core: window margin at least 58.6 mV (ss_1v62_m40, whole sign-off run in CI), 23.1 mV at the crossing ss_1v62_125. The MSB step over 30 mismatch samples at typical ran once on the earlier schematic VCO: 2.34 to 3.25 MHz.
   * - M1
     - Calibration time given three ways.
     - minor
     - One figure, 24 REF cycles.
     - The lock bench's t_lock includes calibration.
     - Met: release 2.91 us after EN at every corner (lock bench, whole sign-off run in CI).
   * - M2
     - Phase-margin allotment used typical passives and ignored the PFD's
       sampling lag.
     - minor
     - The pm bench takes the filter from its simulated impedance at each
       corner. The sampling lag is carried by the lock-time budget.
     - Locked row phase_margin (pm bench) at every corner.
     - Met with the extracted core: least margin 54.2 degrees (ss_1v62_125_rl, whole sign-off run in CI).
   * - M3
     - The lock-time rule read the last REF edge as unlocked when DIV lags.
     - minor
     - Only REF edges at least half a period before the stop are judged.
     - tcltest case lock-4 in tests/meas.test.
     - Passes in make test.
   * - M4
     - The band-span remark was wrong.
     - minor
     - Corrected in the plan.
     - None needed.
     - closed
   * - M5
     - At slow transistors with low passives and -40 C the margin sat on
       50 degrees.
     - minor
     - That crossing is in the crossings run.
     - Crossings run (ss_1v62_m40_rl).
     - Met: the pm bench gave 56.18 degrees at ss_1v62_m40_rl on the schematic core after the filter repair (``doc/notes/lf.rst``).
   * - M6
     - The output buffer was counted twice in the power budget.
     - minor
     - One allotment each.
     - Locked row power (lock bench) at typical.
     - Met with the extracted core: 0.270 mW at typical (whole sign-off run in CI).


2. Findings from the first build
--------------------------------

The finding below came up while the band search was written. It changes
the settle time of the search's later trials, so it is kept here with the
plan's findings.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - Four trials of one settle cycle and four count cycles each, with the
       count read one cycle after its window closes, take 27 REF cycles and
       miss the 24-cycle calibration budget.
     - minor
     - The count window opens and closes on falling REF edges and is read
       on the next rising edge. Trials after the first settle for half a
       REF cycle.
     - Lock bench: the search chooses bands 8, 10 and 9 and releases
       2.91 us after EN. The logic bench, when written.
     - Met with the extracted core (whole sign-off run in CI).


3. Review of the first circuit
------------------------------

The whole circuit was reviewed from its netlists, benches, measurement
scripts and sign-off run, with scratch simulations at the crossings, a
relock and a reference gap. The findings below were fixed before the core
was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The cp bench took the up current from one pump instance and the down
       current from another, so each mismatch sample compared two pumps.
     - serious
     - One pump per sample, swept once with UP held on and once with DN
       held on. The pm bench reads Ip from the same sweep.
     - Locked row cp_mismatch, 30 samples at three corners, in
       ``signoff/ditlok.toml`` and ``signoff/ditlok_cp.toml``.
     - Fixed in ``benches/cp.sp``.
   * - D2
     - At ss_1v62_m40 and VCTRL 0.45 V the buffer's NMOS tail collapsed and
       its unity-gain frequency fell to 1.76 MHz. The phase margin was
       judged at 0.6 to 1.0 V only.
     - minor
     - A PMOS input half in parallel with the NMOS one, 20 uA each, so one
       half always works over 0.45 to 1.15 V.
     - cp_buffer_pm judged at 0.45, 0.6, 0.8, 1.0 and 1.15 V. Project row
       cp_buffer_ugf, at least 5 MHz at 0.45 and 1.15 V.
     - Met on the schematic: least unity-gain frequency at the ends
       8.4 MHz at ss_1v62_m40, phase margin at least 72.0 degrees (cpbuf
       bench by ``signoff sim``).
   * - D3
     - The dump node sat 31 to 44 mV off OUT while the buffer carried the
       full 5 uA during one-sided pulses.
     - minor
     - Not mended. The wider buffer lowered the offset to 21 to 34 mV, and
       the charge left at a one-sided pulse's edges is at most 1.05 fC, 2%
       of a 10 ns pulse, so acquisition is unaffected. At lock both
       currents pulse together and the buffer carries only the mismatch.
     - cp bench figures dump_error_source_mv and dump_error_sink_mv at
       every corner. The cpq bench (charge per one-sided pulse).
     - Recorded in ``doc/notes/cp.rst``.
   * - D4
     - IBAND and IBASE ended in W 4/L 2 stand-ins without junction areas in
       the cp, cpbuf and lf benches.
     - minor
     - The benches load them with the VCO's own diodes (MLD, six W 2/L 4
       units, and MBD, eight W 1/L 2 units) with junction areas.
     - The same benches.
     - Fixed.
   * - D5
     - The lock bench's Ip·R1 probe followed VCTRL through an ideal VCVS.
     - minor
     - The probe left the transient. After the run, an operating point of
       two pumps driving copies of R1, whose far end a bench source holds at
       the measured lock VCTRL, gives Ip R1 at the run's corner. Nothing is
       added to the loop.
     - Reading ``benches/lock.sp``.
     - Fixed (``doc/notes/lock.rst``, section 1).
   * - D6
     - The search opens its count window half a REF cycle after a band
       change, where the plan said one cycle.
     - minor
     - Kept. The VCO settles within 0.2% of its new period 32 to 39 ns after
       the code 7 to 8 step, inside the 62.5 ns half cycle.
     - vcostep bench at three corners.
     - Recorded in ``doc/notes/bandcal.rst``.
   * - D7
     - At ss_1v62_125_rl the linearized phase margin was 49.39 degrees
       (codes 14 and 15), and under 1.2 degrees above its row at three
       other crossings.
     - serious
     - R1 raised to 43 kOhm and C2 lowered to C1/12. The crossing joined
       the corners of ``signoff/ditlok.toml``, and since the CI core time
       was cut (C1 below) it has a configuration of its own.
     - Rows phase_margin_rl and window_margin_rl at ss_1v62_125_rl in CI
       (``signoff/ditlok_pm_rl.toml``, the locked row's limit); every
       bench there in ``crossings/ditlok_crossings.toml``.
     - Met on the schematic: 55.44 degrees at ss_1v62_125_rl, at least
       55.4 degrees at the five corners run (pm bench by ``signoff sim``).
   * - D8
     - The measurement tests missed slips that change figures. Case lock-4
       never exercised the guard on the last half period, filter_values had
       no missing or garbled input case, and nothing pinned the 16-cycle
       window, the start of the frequency window or the band table's
       voltage order.
     - minor
     - Cases added for each, so that a slip in any of them fails.
     - ``make test`` (tests/meas.test).
     - 76 cases pass.
   * - D9
     - Edge times from ngspice's ``meas`` carry six digits, so offsets and
       the first pulse near 16 us were read in 10 ps steps.
     - minor
     - Offsets and the first pulse are measured as differences, which keep
       their precision.
     - The lock bench's offset and first_pulse rows.
     - Fixed (``doc/notes/lock.rst``, section 4).

4. Band search cases seen in Icarus
-----------------------------------

Three cases of the search were seen in Icarus before its self-checking
bench was written. Each now has its case in ``model/ditlok_logic_tb.sv``
and its answer in the datasheet, because an RTL answer would change the
d_cosim interface and the transistor top level.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - EN is the search's only reset, so with EN high from power-up every
       output stays unknown.
     - minor
     - Condition of use: EN low while the supply comes up and for two REF
       cycles before it rises (``doc/datasheet.rst``, section 7).
     - Logic bench case (outputs unknown, then the reset state after one
       drop of EN and a search to band 8), and the reset test behind
       logic_reset.
     - Logic bench: 0 failures, 0 unknown outputs (2026-12-24).
   * - L2
     - A 0.5 us REF gap inside the first count window ends the search in
       band 7 instead of 8, with DONE high.
     - minor
     - Condition of use: REF runs without a gap from EN to DONE. EN low and
       high again repeats the search.
     - Logic bench case (band 7 with DONE).
     - As stated.
   * - L3
     - With 64 MHz outside every band the search ends at code 0 or 15 with
       DONE high and no flag.
     - minor
     - The datasheet tells the system to treat a final code of 0 or 15 as a
       possible range error. At every corner and crossing simulated 64 MHz
       lay at codes 6 to 12 (the crossings with the earlier VCO on VDD).
     - Logic bench cases (code 0 and code 15 with DONE).
     - As stated.

5. Review of the drawn core
---------------------------

The drawn core was reviewed after every row had been met in CI. The
findings below are faults that no row could see, with the fix that the
design now carries and the bench or row that covers it. Findings marked
open are planned with the drawn filter, pump and divider, and are not
covered by any row yet.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - From any of the divider's eight illegal states DIV rises three times
       in eight CLK edges for ever.
     - serious
     - Self-correcting feedback in the TSPC counter.
     - Not covered yet.
     - Open.
   * - E2
     - The ring's frequency followed the supply: -10.9, -19.1 and
       +9.2 MHz/V at tt_1v80_27, ff_1v98_125 and ss_1v62_m40 (extracted,
       code 8, VCTRL 0.8 V).
     - serious
     - The ring, its starve sources and its restorer run from VREG, 5/3 of
       VCAL, from a regulator inside the VCO (``doc/notes/vco.rst``,
       section 7.1). The regulator has rows for its phase margin over the
       ring's load, its dropout and its start-up from a VDD ramp.
     - Project rows pushing (push bench, within 2 MHz/V), reg_pm,
       reg_dropout, reg_start, reg_start_level and vco_start, at every
       corner.
     - Met with the extracted VCO in the CI run of 50bfbaf: pushing +0.16,
       +0.61, +0.23 and +1.86 MHz/V at tt_1v80_27, ss_1v62_m40,
       ff_1v98_125 and ss_1v62_125_rl; regulator margin 65.3 to 72.0 deg,
       dropout 0.049 to 0.142 V, VREG settled 0.03 to 0.07 us after the
       ramp.
   * - E3
     - MV carried 0.075 uA at VCTRL 0.45 V at ss_1v62_m40, and the bands
       bench never looked below 0.65 V or above 0.95 V.
     - serious
     - Folded V-to-I (amplifier, PMOS, res_high_po to VSS) whose current
       is linear in VCTRL over the window (``doc/notes/vco.rst``, section
       7.2). The bands bench sweeps nine levels from 0.45 to 1.15 V in one
       transient, overlap and Kvco are judged over the whole window, the
       phase margin is linearized where each band runs and the window
       margin takes the least Kvco over the excursion.
     - Project row vi_pm, locked rows band_overlap and phase_margin,
       project row window_margin.
     - Met in the CI run of 50bfbaf: Kvco over all codes 43.1 to 66.4 MHz/V,
       48.9 MHz/V from 0.45 to 0.55 V in the lock band at ss_1v62_m40, V-to-I
       margin 66.7 to 83.1 deg, least overlap 14.9 counts, least phase
       margin 56.1 deg, least window margin 60.8 mV.
   * - E4
     - Ip R1 of 0.216 to 0.257 V spends the overload budget, and the window
       margin at ss_1v62_125 is 23.1 mV against 20 mV.
     - serious
     - Nominal Ip R1 near 0.165 V with fc/fz held by C1.
     - window_margin at the CI corners only.
     - Open.
   * - E5
     - The pump's mirror sources run in weak inversion, so the signed sigma
       of the mismatch is 1.0 to 1.25%.
     - serious
     - Four times the gate area at the same source drop; the signed sigma
       printed.
     - cp_mismatch.
     - Open.
   * - E6
     - Switching lines run beside bias lines in the drawn pump, so UP and
       DN deliver unequal charge in short pulses.
     - serious
     - Switches at the input edge, short complement lines, a supply track
       between every switching line and a bias line.
     - Not covered yet.
     - Open.
   * - E7
     - The pump's taps reach metal only at the dummies.
     - minor
     - A tap contact and an m1 rail on every unit. The redrawn VCO has
       them on every device.
     - Layout scripts, DRC and LVS.
     - Fixed in the VCO (``doc/notes/vco.rst``, section 4); open in the
       pump.
   * - E8
     - Extracted ring nodes carried 6.49 to 7.85 fF (32% spread) with
       padded tracks.
     - minor
     - Stages in the order 2 4 1 3 5 give every node the same route and a
       track of 11.05 um, with no padding.
     - ``make layout`` prints each node's extracted capacitance and fails
       above a 5% spread.
     - Met: 7.73 to 7.99 fF, 3.3% spread (``make layout``), DRC and LVS
       clean in the CI run of 50bfbaf.
   * - E9
     - The model's agreement is one draw of the VCO's start phase.
     - serious
     - The model starts from the transistors' phase at release; the spread
       is printed.
     - model_agree.
     - Open.
   * - E10
     - Measurement functions accept broken records.
     - serious
     - Each function refuses a record that does not cover what it judges.
     - tests/meas.test.
     - Open for the functions that this revision did not touch. The band
       functions refuse missing codes, missing levels and cut sweeps
       (cases bands-1 to bands-25 in tests/meas.test).
   * - E11
     - The cp and cpbuf benches loaded IBAND and IBASE with 6 and 8
       receivers while the VCO has 5 and 9. The bands and jitter benches
       loaded CLK with one gate pair, the jitter estimate sat at code 8,
       and the band plot's legend was garbled.
     - minor
     - One include, ``benches/vco_receivers.inc``, in cp, cpbuf, cpq and
       lf. The divider's sixteen clock gates (``benches/div8_clock_load.inc``)
       on CLK. The jitter bench searches the lock band. The plot sets
       noenhanced and spans 0.45 to 1.15 V.
     - The benches themselves; tests/benches.test checks the clock load
       against the divider's netlist.
     - Fixed.

The plan's next steps were reviewed as well (P1 to P5 of the review).
P2 (no headroom for an NMOS V-to-I) is answered by the folded V-to-I
above, and P4 (CI above its budget) by the changes in
``doc/notes/ci.rst``. P1, P3 and P5 belong to the filter, the pump and
the model and are open.

6. Findings from CI
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - On a machine of two cores CI failed after 5478 s (472.7
       core-minutes): the lock run at tt_1v80_27 passed its 90-minute
       time-out, and pm, bands and the model bench there their 60.
     - serious
     - Crossing ss_1v62_125_rl judged by its pm rows alone; the bands
       bench at three levels, 200 ps steps in the band sweeps, trtol 7 in
       the lock bench, KLU in push and regstart; one worker a core and no
       niceness (``doc/notes/ci.rst``, section 7).
     - The core time that ``.ci/run`` prints.
     - Fixed: the clean-clone run of 8b5b00e on two cores exited 0
       after 86.8 minutes with 171.8 core-minutes.
