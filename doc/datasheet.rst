==========================================================
Ditlok: self-calibrating 64 MHz charge-pump PLL for SKY130
==========================================================

1. Description
==============

Ditlok is an integer-N charge-pump PLL on SKY130 (sky130A, 1.8 V devices)
that multiplies an 8 MHz reference by eight. It delivers the 64 MHz sample
clock and baseband clock of a low-power radio. When EN rises, a band search
sets the ring oscillator's 4-bit coarse code while the loop filter is held
at a supplied 0.8 V, and the third-order loop then locks within 14 us at
every corner from 1.62 to 1.98 V and -40 to 125 C.

Its features are listed below.

* 64 MHz from 8 MHz, locked within 4.8 to 8.2 us of EN with the drawn core
  extracted (14 us required).
* Band search in 24 REF cycles (3.0 us), a binary search over 16 bands
  that counts VCO edges in four REF cycles against a target of 32.
* Loop filter sized against VCO overload: VCTRL at lock plus and minus
  Ip·R1 stays between 0.57 and 1.04 V, inside the 0.45 to 1.15 V window.
* Tri-state PFD, cascoded current-steering pump of 5 uA with a dump node
  held at VCTRL by a unity-gain buffer, passive filter of res_high_po and
  cap_mim_m3_1, five-stage current-starved ring VCO, TSPC divide-by-8.
* 0.30 mW at typical, PLL and its bench reference current together.
* Core (VCO and pump) drawn in 22,443 um².
* Ring on its own regulated supply: pushing within 1.9 MHz/V at every
  corner.

2. Block diagram
================

The blocks and their main signals are shown below.

::

            +-----+  UP/UPB  +----+  VCTRL   +-----------+   CLK   +-----+
   REF ---->| PFD |--------->| CP |----+---->| VCO       |---+---->| buf |--> CLK64
     +----->|     |  DN/DNB  |    |    |     | band legs |   |     +-----+
     |      +-----+          +----+    |     +-----------+   |
     |         ^ RSTB          ^ IREF  |        ^ BAND       |
     |         |               |     +----+     |            |
     |         |               |     | LF |<----+---- VCAL   |
     |         |               |     +----+     |  (CAL)     |
     |      +--+-------------------------+------+--+         |
     |      | band search (RTL)                     |<--------+
     |      +--+------------------------------------+
     |         | RSTB
     |      +--v---+
     +------| /8   |<------------------------------------------+ CLK
            +------+

The pump steers its currents into a dump node that the buffer holds at
VCTRL, so the steering nodes do not swing between pulses. The filter is R1
in series with C1 (four 11.25 pF plates), with C2 = C1/12 across both. Two
T-switches hold VCTRL and the C1 node at VCAL while CAL is high. The VCO's
ring runs from VREG, which a regulator inside the VCO holds at 5/3 of VCAL
(1.33 V), so its frequency does not follow VDD. Its starving current is the
sum of a folded V-to-I current (VCTRL forced across res_high_po), a base
current from IREF, and 15 unit legs of IBAND/5 in binary groups. With EN
low the regulator and the V-to-I stay biased and draw about 30 uA. The pump and VCO schematics are shown in figures 5 and 6.

3. Pins
=======

The pins of the top level ``ditlok`` (``spice/ditlok.spice``) are listed
below.

=========  =========  ========================================================
Pin        Direction  Function
=========  =========  ========================================================
VDD        supply     1.62 to 1.98 V
VSS        supply     ground
REF        input      8 MHz reference, CMOS levels
EN         input      enable, active high; low resets the search and the loop
IREF       input      5 uA reference current into the pin
VCAL       input      0.8 V held on the filter during the search
CLK64      output     64 MHz clock
DONE       output     high once the search has ended
BAND3..0   output     band code chosen by the search
=========  =========  ========================================================

The top level loads the band search from
``$ROOT/build/cosim/ditlok_bandcal.so``, which ``make cosim`` builds.
ngspice does not expand ``$ROOT``, so a deck used outside sign-off must give
that path in full.

4. Operating conditions
=======================

The conditions under which the characteristics of section 5 hold are
listed below.

======================  =======================  ==========================
Parameter               Range                    Note
======================  =======================  ==========================
Supply VDD              1.62 to 1.98 V
Temperature             -40 to 125 C
REF frequency           8 MHz                    continuous during the search
IREF                    5 uA
VCAL                    0.8 V                    source of 200 Ohm or less
EN at power-up          low                      see section 7
CLK64 load              clkbuf_4 and 20 fF       as in the lock bench
======================  =======================  ==========================

5. Electrical characteristics
=============================

The characteristics below were simulated in ngspice with the kit's models.
Schematic figures come from ``make lock`` (``signoff sim signoff/ditlok.toml
lock --schematic``), with every block from its schematic and no wire loads.
Extracted figures come from ``make lock-pex`` and the whole ``signoff run
signoff/ditlok.toml`` of CI, with the VCO and pump simulated from their
extracted layouts and the rest from their schematics. Model figures come
from the event-driven model (section 6.4), with its block parameters from
the extracted core at the same corner: at tt_1v80_27 from ``make
model-compare``, forced onto the transistors' band, and at the other two
corners from ``make records``, with the model's own search. The extracted
figures are of the clean-clone CI run of commit 50bfbaf (2026-12-25), with
the VCO on its regulated supply, and the jitter estimate of runs of the
jitter bench after it. The schematic and model figures are of 2026-12-24
and of the earlier VCO on VDD, except the model's lock time at typical
(8.030 us, model bench of the same CI run), and were not run again.
Corners are named process_supply_temperature.

The whole-loop characteristics are listed below, one row for each view.
A dash marks a figure that the model does not produce.

.. list-table::
   :header-rows: 1
   :widths: 26 10 12 12 12 18

   * - Parameter
     - View
     - tt_1v80_27
     - ss_1v62_m40
     - ff_1v98_125
     - Limit
   * - Output frequency, mean of the last 16 REF cycles (MHz)
     - schematic
     - 64.00048
     - 63.99952
     - 64.00016
     - 63.936 to 64.064
   * -
     - extracted
     - 64.00016
     - 64.00016
     - 64.00016
     -
   * -
     - model
     - 64.0014
     - 64.0004
     - 64.0000
     -
   * - Lock time from EN (us)
     - schematic
     - 7.28
     - 5.41
     - 7.03
     - 14 (8 at tt, stretch)
   * -
     - extracted
     - 7.66
     - 8.16
     - 4.78
     -
   * -
     - model
     - 8.030
     - 7.155
     - 6.530
     -
   * - Band chosen by the search
     - schematic
     - 3
     - 5
     - 3
     -
   * -
     - extracted
     - 7
     - 11
     - 8
     -
   * -
     - model
     - 8
     - 11
     - 8
     -
   * - VCTRL at lock (V)
     - schematic
     - 0.815
     - 0.803
     - 0.827
     -
   * -
     - extracted
     - 0.831
     - 0.831
     - 0.788
     -
   * -
     - model
     - 0.808
     - 0.804
     - 0.814
     -
   * - VCTRL at lock minus and plus Ip·R1 (V)
     - schematic
     - 0.600, 1.031
     - 0.569, 1.038
     - 0.629, 1.025
     - 0.45 to 1.15
   * -
     - extracted
     - 0.615 / 1.046
     - 0.596 / 1.065
     - 0.590 / 0.987
     -
   * -
     - model
     - 0.592, 1.024
     - 0.569, 1.039
     - 0.615, 1.013
     -
   * - VCTRL ripple, peak to peak (mV)
     - schematic
     - 0.17
     - 0.19
     - 0.15
     - 12 at most
   * -
     - extracted
     - 0.34
     - 0.60
     - 0.29
     -
   * - Static phase offset (ns)
     - schematic
     - 0.04
     - 0.06
     - 0.03
     - 0.4 at most
   * -
     - extracted
     - 0.08
     - 0.07
     - 0.11
     -
   * - First PFD pulse after release (ns)
     - schematic
     - 6.1
     - 5.9
     - 4.7
     - 25 at most
   * -
     - extracted
     - 2.0
     - 2.5
     - 14.1
     -
   * - Supply power (mW)
     - schematic
     - 0.240
     - 0.178
     - 0.318
     - 0.6 at most at tt
   * -
     - extracted
     - 0.297
     - 0.234
     - 0.365
     -

The model at tt_1v80_27 was forced onto the transistors' band and timed
with their REF and EN edges. At ss_1v62_m40 and ff_1v98_125 it chose its
own band with the lock bench's timing.

The block figures of the same extracted CI run are listed below. Since
then CI judges the crossing ss_1v62_125_rl by its pm rows alone
(``signoff/ditlok_pm_rl.toml``), so its column stays that of the run of
50bfbaf, when it was a corner of every row.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 12 12 12 14

   * - Parameter
     - Bench
     - tt_1v80_27
     - ss_1v62_m40
     - ff_1v98_125
     - ss_1v62_125_rl
     - Limit
   * - Up/down mismatch, worst of 30 samples (%)
     - cp
     - 2.86
     - 3.37
     - 2.45
     -
     - 5 at most
   * - Dump buffer phase margin (deg)
     - cpbuf
     - 73.0
     - 75.4
     - 71.3
     - 72.7
     - 60 at least
   * - Dump buffer unity gain at 0.45 and 1.15 V (MHz)
     - cpbuf
     - 10.4
     - 7.8
     - 12.3
     - 10.7
     - 5 at least
   * - Loop phase margin, least band (deg)
     - pm
     - 58.1
     - 58.3
     - 56.7
     - 56.1
     - 50 at least
   * - Window margin (mV)
     - pm
     - 86.3
     - 60.8
     - 107.5
     - 116.7
     - 20 at least
   * - Kvco where each band runs at 64 MHz (MHz/V)
     - pm
     - 58 to 61
     - 46 to 51
     - 62 to 63
     - 62 to 69
     -
   * - Ip·R1 (V)
     - pm
     - 0.216
     - 0.235
     - 0.199
     - 0.193
     -
   * - Least band overlap (counts of 2 MHz)
     - bands
     - 18.1
     - 14.9
     - 19.4
     - 19.6
     - 1 at least
   * - Pushing at code 8 and 0.8 V (MHz/V)
     - push
     - +0.16
     - +0.61
     - +0.23
     - +1.86
     - within 2 either way
   * - Ring regulator phase margin (deg)
     - reg
     - 65.6
     - 71.2
     - 72.0
     - 65.3
     - 60 at least
   * - Ring regulator dropout (V)
     - reg
     - 0.079
     - 0.049
     - 0.142
     - 0.107
     - 0.22 at most
   * - VREG settling after a 2 us VDD ramp (us)
     - regstart
     - 0.038
     - 0.031
     - 0.039
     - 0.065
     - 1 at most
   * - V-to-I phase margin (deg)
     - vi
     - 74.7
     - 83.1
     - 66.7
     - 70.1
     - 60 at least
   * - Hold settling (mV)
     - lf
     - 0.0009
     - 0.72
     - 0.0007
     - 0.0033
     - 2 at most
   * - Hold leakage (nA)
     - lf
     - 0.0009
     - 0.0007
     - 0.18
     - 0.18
     - 10 at most
   * - Period jitter, estimate (ps rms)
     - jitter
     - 13.4
     - 14.5
     - 15.0
     - 13.7
     - 20 at most (stretch)

The jitter figure is an estimate from ``.noise`` of one delay stage and an
impulse-sensitivity factor, because ngspice has no periodic noise analysis.
The power figure contains the transistor circuit, the bench's reference
current and the std-cell buffers, but not the band search, which runs as
RTL in d_cosim and draws nothing in the simulation.

The extracted runs of the regulated VCO lock more slowly than the earlier
VCO did (7.66 against 6.28 us at typical), because Kvco where the lock band
runs fell from 75 to 58 MHz/V. Several figures differ between the schematic
and the extracted view. The drawn ring carries about 8 fF on each node
against none in the schematic, so
the VCO's currents were set for the extracted ring. The schematic VCO
therefore runs fast and locks in bands 3 to 5, which changes Kvco and the
phase at release, and with them the lock time and the first pulse.

6. Typical curves
=================

6.1 Lock transient
------------------

Figure 1 shows VCTRL, the band code and DONE from power-up to the end of
the 16 us run at the three corners, with the drawn core extracted (``make
lock-pex``; the lock bench writes every 20 ns of the run to
``record.dat``), and the model at typical (``make model-compare``). EN
rises at 0.23 us. VCTRL is held at VCAL until DONE, and the loop then
settles within about 3.5 us.

.. figure:: plots/lock_transient.png

   Figure 1. Enable, band search and lock.

6.2 Bands
---------

Figure 2 shows the VCO frequency of every band code against VCTRL at the
three corners (extracted VCO, band bench of ``make records``). The dotted
line is 64 MHz. The figure and the full tables at every corner and crossing
in ``doc/records/bands.txt`` are of the earlier VCO on VDD and were not made
again. The regulated VCO's band frequencies at 0.8 V are listed in
``doc/notes/vco.rst``, section 1.

.. figure:: plots/band_curves.png

   Figure 2. VCO frequency against VCTRL for codes 0 to 15.

6.3 Pump current
----------------

Figure 3 shows the up and down currents against the output voltage (the
extracted pump with a 5 uA reference, cp bench of ``make records``).

.. figure:: plots/pump_current.png

   Figure 3. Up and down current against VCTRL.

6.4 Model
---------

``model/ditlok_model.sv`` advances the reference and VCO phases from one
PFD event to the next through the filter's exact state equations, with the
search's own RTL in the loop (``doc/notes/model.rst``). At typical, forced
onto the transistors' band, its lock time was 8.030 us against 7.655 us for
the transistors with the extracted core, 4.9% apart (15% required; model
bench of the CI run of 50bfbaf, 2026-12-25). Its long records, made with the
earlier VCO on VDD, are listed below.

The tables are ``doc/records/lock_range.txt`` (output lock range 22.4 to 99.2 MHz at the widest and 34.4 to 80.0 MHz at the narrowest corner, model lock time 4.53 to 8.53 us at 8 MHz), ``doc/records/bands.txt`` and ``doc/records/overload.txt``, all written by ``make records`` on 2026-12-24.

7. Calibration sequence
=======================

The sequence after EN rises is listed below, in REF cycles (125 ns).

=============  =========================================================
REF cycle      Event
=============  =========================================================
0 to 2         EN is synchronised, CAL high, RSTB low, band 1000
2              first trial at code 1000, two cycles of settling
5 to 8         first count window (four cycles, falling edge to falling edge)
9, 14, 19      next trials, each with half a cycle of settling and a window
24             DONE rises, CAL falls, RSTB rises and the loop is released
=============  =========================================================

A trial's count is over 32 when the band runs above 66 MHz, and 32 or
less when it runs below 64 MHz. A band between the two can read either way
with the VCO's start phase, and both results leave 64 MHz within the
window. The divider's first rising edge is the eighth VCO edge after
release, and the first comparison is the next REF edge.

The following conditions of use must be kept.

* EN must be low while the supply comes up and for at least two REF
  cycles before it rises. EN is the search's only reset, and with EN high
  from power-up every output stays unknown (case in the logic bench).
* REF must run without a gap from EN to DONE. A gap of 0.5 us inside the
  first count window lengthens the window, so the first trial reads too
  many edges and the search ends in band 7 instead of 8 with DONE high
  (case in the logic bench). EN low and high again repeats the search.
* The search has no out-of-range flag. When 64 MHz lies outside every
  band, it ends at code 0 or 15 with DONE high (cases in the logic bench).
  The system must treat a final code of 0 or 15 as a possible range error.
  At every corner and crossing simulated, 64 MHz lay at codes 6 to 12
  (code 12 at ss_1v62_m40, bands bench of the CI run of 50bfbaf). The
  crossings were simulated with the earlier VCO on VDD only.

8. Layout
=========

The core is drawn by one Magic script for each block (``layout/``), with
the kit's device generators, and is extracted for simulation. The areas
are listed below.

===========  ============  =====================================
Block        Area (um²)    Content
===========  ============  =====================================
ditlok_cp    17,482        mirrors, steering switches, dump buffer
ditlok_vco   4,960.6       ring, regulator, V-to-I, 15 legs
===========  ============  =====================================

.. figure:: plots/ditlok_cp_layout.png

   Figure 4a. Pump layout.

.. figure:: plots/ditlok_vco_layout.png

   Figure 4b. VCO layout.

.. figure:: plots/ditlok_cp_schematic.png

   Figure 5. Pump core schematic.

.. figure:: plots/ditlok_vco_schematic.png

   Figure 6. VCO schematic.

The band search is placed and routed by the stock OpenROAD flow on
sky130hd (``make flow``, bench ``flow``). It gives 124 logic cells, 26 of them flip-flops, on a 100 by 100 um die
with no routing or antenna violation. With a 5% derate and the VCO clock
at 5 ns, the setup and hold slacks are 2.263 and 0.603 ns at the slow
Liberty corner (ss_100C_1v60) and 3.988 and 0.157 ns at the fast one
(ff_n40C_1v95), from ``make flow`` of 2026-12-24 (``doc/notes/flow.rst``).

9. Verification status
======================

``bash .ci/run`` builds everything and runs ``signoff run`` on the four
configurations in ``signoff/``. The last clean-clone CI run (commit
8b5b00e, 2026-12-25, on two cores, 86.8 minutes, exit 0) signed off all
four (SIGNOFF PASS). The 34 judged rows of the whole PLL's configuration
(20 of the specification and 14 of the project) were met at the three
corners, among them model_agree (4.98 %), as were the two stretch rows,
jitter and t_lock_fast (7.53 us), and the crossing's two pm rows
(56.11 deg and 117.1 mV at ss_1v62_125_rl). The four planted faults were
caught and 179 tests passed. CI printed 171.8 core-minutes against its
budget of 180. That run's benches differ from those of 50bfbaf, whose
figures fill the tables above, in their time steps and trtol
(``doc/notes/ci.rst``, section 7, which lists the figures that moved, for
example t_lock at tt_1v80_27, 7.53 against 7.66 us, and the offset at
ss_1v62_m40, 0.03 against 0.07 ns).

Four planted faults (``tests/faults/``) are run by sign-off, and each must
be caught. They are listed below.

===============================  =======================================  ===================
Fault                            Slip                                     Caught by
===============================  =======================================  ===================
lf_hold_switch_length            a hold switch drawn ten times too long   hold_settle
lf_c1_quarter_on_vctrl           a quarter of C1 wired to VCTRL           filter_lead
vco_leg_via                      a band leg's switch left off SUM         LVS of ditlok_vco
bandcal_count_target             the count target set to 31               logic_bench
===============================  =======================================  ===================

The rows and parts still open are those of ``signoff/pending``, which
holds four items:

* lf-drawn, pfd-drawn and div8-drawn: the filter, the PFD and the divider
  have no layout yet, so their block limits have no configuration.
* vco-crossings: the regulated VCO's block benches have not been run at the
  crossings of the corner ranges (``crossings/ditlok_crossings.toml``).
  Section 2 of ``doc/notes/vco.rst`` still holds the earlier VCO's figures.

The relock after EN and after 2 us and 5 us REF gaps on the extracted core
with the earlier VCO on VDD (2026-12-24, outside CI) is recorded in
``doc/notes/lock.rst`` (section 7).
