VCO
===

``ditlok_vco`` is a five-stage current-starved ring that runs from its own
regulated supply, VREG. A low-threshold PMOS diode (MPD, W 20) on VREG
carries the sum of three currents: the V-to-I current, which is linear in
VCTRL over the whole window, a base current of 6/9 of IBASE, and up to 15
unit legs of IBAND/5 switched by B0 to B3. The ring's PMOS starve sources
(W 8) copy 2/5 of MPD's current, and MPN with MND copy the same current
into NB for the NMOS starve sinks. Most of each ring node's load is the
gate area of the next stage's switches. A minimum-size restorer on VREG, a
level shifter and an inverter on VDD follow N5. EN low opens MSW, pulls PB
to VREG and NB to VSS, and clamps N1 to N5 so that CLK stays low.

The ring's delay is its node capacitance times its swing over its current.
On VDD both the swing and the mirrors followed the supply, and the VCO
moved by -10.9 MHz/V at tt_1v80_27, -19.1 MHz/V at ff_1v98_125 and
+9.2 MHz/V at ss_1v62_m40 (extracted, before this revision). On VREG the
swing is fixed, and every current that sets the frequency is referred to
VSS or to VREG.

The figures of section 1 are simulations of the extracted layout of
section 4, and those of section 2 of the earlier layout, each with the
wiring capacitance that Magic extracts. IBAND and IBASE come from the pump (``ditlok_cp``), which biases the VCO in
``benches/bands.sp`` and ``benches/jitter.sp``. Figures of earlier sizings
in section 3 are marked as schematic or extracted.

1. Results at the corners
-------------------------

The figures below come from the bands bench of the clean-clone CI run of
commit 50bfbaf (``signoff run signoff/ditlok_vco.toml``, extracted VCO,
2026-12-25). The bench sweeps every code over nine VCTRL levels from 0.45
to 1.15 V in one transient (section 1.1), with the divider's sixteen clock
gates on CLK. Kvco is the slope between neighbouring levels. Over all codes
it is the least and largest such slope from 0.45 to 1.15 V, and at the code
nearest 64 MHz it is the slope where that code runs at 64 MHz. The band
step is taken at 0.80 V, and the overlap over the whole window.

Since then, to cut CI's core time (``doc/notes/ci.rst``, section 7), the
bands bench sweeps every code at 0.45, 0.8 and 1.15 V only, with a 200 ps
step, and prints the overlap, the code nearest 64 MHz, the band steps and
the band table at 0.8 V. The nine-level sweep at 200 ps runs inside the pm
and model benches, and pm prints the Kvco figures. The table below is of
the nine-level bench at 100 ps.

==========================================  ==========  ===========  ===========
Figure                                      tt_1v80_27  ss_1v62_m40  ff_1v98_125
==========================================  ==========  ===========  ===========
f at code 8 (MHz)                           64.72       56.07        64.64
Code nearest 64 MHz                         8           12           8
VCTRL where that code runs at 64 MHz (V)    0.788       0.783        0.789
Kvco there (MHz/V)                          58.4        45.4         61.0
Kvco over all codes (MHz/V)                 52.7-66.4   43.1-57.6    55.7-66.2
Band step (MHz)                             2.36-2.71   2.04-2.44    2.37-2.60
Least overlap of adjacent bands (counts)    18.13       14.89        19.44
VCO supply power at code 8 (uW)             153.1       115.7        198.4
First CLK edge after EN (ns)                14.5        19.9         11.1
VCO supply current with EN low (uA)         32.2        29.1         35.6
==========================================  ==========  ===========  ===========

The slope between neighbouring levels is listed below in MHz/V for codes
0 and 15 at every corner and for the lock bands, code 8 at tt_1v80_27 and
code 12 at ss_1v62_m40 (same runs).

=========  ======  ======  ======  ======  ======  ======  ======  ======
VCTRL (V)  tt 0    tt 8    tt 15   ss 0    ss 12   ss 15   ff 0    ff 15
=========  ======  ======  ======  ======  ======  ======  ======  ======
0.45-0.55  66.4    62.7    58.6    57.6    48.9    47.4    65.6    62.4
0.55-0.65  65.3    61.0    56.8    55.1    47.0    45.8    65.7    60.7
0.65-0.75  64.1    59.8    55.6    53.6    46.4    45.4    65.4    59.6
0.75-0.80  63.2    58.4    54.5    52.7    45.3    44.6    64.9    58.6
0.80-0.85  62.8    58.4    54.3    52.1    45.7    43.1    65.0    58.1
0.85-0.95  62.3    57.5    53.6    52.0    45.4    43.9    64.1    57.2
0.95-1.05  60.9    56.6    52.7    51.4    45.6    43.5    63.4    56.5
1.05-1.15  61.0    55.9    52.9    51.7    46.0    46.5    63.1    55.7
=========  ======  ======  ======  ======  ======  ======  ======  ======

The slope now holds within about 12% over the window in every band, and
the lock band at ss_1v62_m40 gives 48.9 MHz/V from 0.45 to 0.55 V, where
the earlier VCO gave 18.5 MHz/V (finding E3). Kvco is lower than before
(58.4 against 75.3 MHz/V at the typical lock point), because the V-to-I
carries about half of the starving current at 0.8 V (section 7.3).

The band frequencies at VCTRL = 0.80 V are listed below in MHz (same runs).

====  ==========  ===========  ===========
Code  tt_1v80_27  ss_1v62_m40  ff_1v98_125
====  ==========  ===========  ===========
0     43.74       37.48        44.26
1     46.44       39.84        46.87
2     49.14       42.28        49.46
3     51.78       44.60        52.05
4     54.42       46.97        54.61
5     57.03       49.22        57.15
6     59.63       51.54        59.70
7     62.18       53.76        62.20
8     64.72       56.07        64.64
9     67.24       58.23        67.20
10    69.73       60.46        69.67
11    72.19       62.59        72.11
12    74.67       64.75        74.54
13    77.03       66.83        76.95
14    79.44       69.00        79.33
15    81.80       71.04        81.70
====  ==========  ===========  ===========

The pushing at code 8 and 0.8 V, from the push bench of the same CI run
(``signoff/ditlok.toml``), is listed below in MHz/V, the larger of the
slopes over 50 mV steps down and up. The earlier VCO on VDD moved by
-10.9, +9.2 and -19.1 MHz/V at the first three corners.

==============  ==============
Corner          Pushing (MHz/V)
==============  ==============
tt_1v80_27      +0.16
ss_1v62_m40     +0.61
ff_1v98_125     +0.23
ss_1v62_125_rl  +1.86
==============  ==============

With EN low the ring stops, but the regulator, its divider and the V-to-I
stay biased from IBASE and draw about 30 uA, where the earlier VCO drew
leakage alone (1.2 nA at tt_1v80_27). No row limits it.

The jitter bench probes the stage subcircuit, which the flat extracted
netlist does not contain, so it copies the stage from its schematic onto
the extracted VCO's PB, NB and VREG, at the corner's lock band. With the
ramp and swing taken on VREG (``signoff sim signoff/ditlok.toml jitter
--corner CORNER`` after the CI run) the period jitter estimate is
13.4, 14.5, 15.0 and 13.7 ps at tt_1v80_27, ss_1v62_m40, ff_1v98_125 and ss_1v62_125_rl.
The CI run itself still took the ramp between 40 and 60% of VDD, which at
ff_1v98_125 lies near the top of the ring's swing, and printed 7.2, 9.5,
3.2 and 9.0 ps. The estimate is higher than the earlier VCO's (7.3 to
9.3 ps), with L 0.35 switches and a 1.33 V swing.

The MSB step (code 7 to 8 at 0.80 V) was run over 30 fixed-seed mismatch
samples at tt_1v80_27 on the schematic with an earlier sizing (legs of
IBAND/6, 2 fF wire estimates). It averaged 2.82 MHz with a sigma of
0.24 MHz. The leg devices are unchanged since, but the sample run has not
been repeated on the regulated ring.

1.1 Sweep in one transient
    The bands bench (``benches/bands.sp``) holds code 15 and VCTRL at
    0.95 V with EN low for 100 ns, which gives the power-down figures, then
    sets code 8 and 0.80 V and raises EN at 130 ns, which gives the first
    edge. It then steps through 144 points in the same transient: codes 0
    to 15 in turn, with the nine levels (0.45, 0.55, 0.65, 0.75, 0.80,
    0.85, 0.95, 1.05 and 1.15 V) rising in even codes and falling in odd
    ones. PWL sources drive the bits through buf_2 cells and VCTRL through
    0.5 kOhm of res_high_po into C2, and the control section builds their
    schedule. A point settles for 30 ns after a level step (``settle``),
    70 ns after a code step (``codesettle``) and 120 ns at the first point
    (``firstsettle``), and is then measured for 1.5 times the longest period
    expected there and at least 40 ns. The frequency counts whole periods
    of the rising and of the falling CLK crossings in that window. The sweep
    lasted 12.26 us, against 48 runs of 400 ns before. On the regulated
    VCO the bench settles 100 ns after a level step and 150 ns after a code
    step (section 3.15), and the sweep lasts 22.4 us. The checks below were
    made on the earlier VCO.

    In a one-off run with long points (codes 14 and 15, tt_1v80_27), the
    frequency was within 0.02% of its final value 22 ns after a level step.
    After a code step it approached that value with a time constant of
    about 13 ns, because the switched legs disturb IBAND through their
    mirrors' gates, and was within 0.01% after about 60 ns. The single
    periods scatter by up to 0.1% at 100 MHz with the 100 ps time step,
    in a pattern that repeats every few periods. A second one-off run of
    the bench at tt_1v80_27, with each point's window doubled, read every
    point over its own window and over the next one. The two readings
    differed by 143 ppm rms and at most 541 ppm, with a mean of +3 ppm
    where the levels rise and -14 ppm where they fall, so the difference
    is that scatter and not settling.

    The table below compares the bench at tt_1v80_27 (run of section 1) with
    the deck before it (``git show 28a3a38:benches/bands.sp``, run as
    ``signoff sim signoff/ditlok_vco.toml bands --corner tt_1v80_27``) and
    with that deck's method in settled runs. For the settled runs the deck of
    28a3a38 was given the divider's clock load, cut to codes 0, 8 and 15 at
    0.65, 0.80 and 0.95 V, run for 1.2 us a point and counted from 800 ns,
    and run with ``ngspice -b`` behind the corner's header and cells that
    signoff wrote for the first run. The old deck carries its own load of
    one gate pair on CLK, which moved no band by more than 0.003% against
    the sixteen gates in the same deck. Frequencies are in MHz, and the
    differences are against the bench. This check is not part of CI.

    ====  =====  ========  ========  =======  ========  =======
    Code  VCTRL  Bench     Settled   Differ.  Old deck  Differ.
    ====  =====  ========  ========  =======  ========  =======
    0     0.65   25.8995   25.9008   +0.005%  25.9305   +0.120%
    0     0.80   39.4804   39.4820   +0.004%  39.5388   +0.148%
    0     0.95   53.0007   53.0021   +0.003%  53.0849   +0.159%
    8     0.65   52.1621   52.1642   +0.004%  52.2214   +0.114%
    8     0.80   63.2911   63.2921   +0.002%  63.3851   +0.149%
    8     0.95   74.5323   74.5353   +0.004%  74.6563   +0.166%
    15    0.65   71.3394   71.3273   -0.017%  71.5106   +0.240%
    15    0.80   80.9192   80.9021   -0.021%  81.1235   +0.252%
    15    0.95   90.7441   90.7094   -0.038%  90.9653   +0.244%
    ====  =====  ========  ========  =======  ========  =======

    The bench agrees with the settled runs within 0.04%, and the larger
    differences at code 15 are the scatter of its shorter windows. The deck
    before it read 0.11 to 0.25% high (section 3.10).

2. Crossings
------------

The bands bench was run on the extracted VCO at the crossings of
``crossings/ditlok_crossings.toml`` with ``signoff sim
crossings/ditlok_crossings.toml bands --corner CROSSING``. That
configuration simulates the extracted pump as well. The results are
listed below. These runs used the deck before section 1.1, with VCTRL at
0.65, 0.80 and 0.95 V and one gate pair on CLK, and were not repeated, so
Kvco is the chord from 0.65 to 0.95 V, given over all codes and, in the
last column, at the code nearest 64 MHz.

==============  =========  ============  ===========  =========  ========  =========
Crossing        f code 8   Code nearest  Kvco, all    Band step  Overlap   Kvco near
                (MHz)      64 MHz        (MHz/V)      (MHz)      (counts)  64 MHz
==============  =========  ============  ===========  =========  ========  =========
ss_1v98_m40     56.98      11            63.9-85.5    2.56-3.35  8.38      68.3
ss_1v62_125     59.23      10            43.4-71.6    1.93-3.04  5.65      50.6
ff_1v62_125     68.76      6             58.2-88.8    2.02-2.96  7.85      74.7
ff_1v98_m40     66.38      7             88.2-108.7   2.73-3.29  11.96     98.4
ss_1v62_m40_rl  59.86      10            72.9-101.9   2.24-3.03  9.91      79.8
ff_1v98_125_rh  57.81      10            53.0-67.8    2.38-2.96  6.83      57.8
ss_1v62_125_rl  63.14      8             52.6-85.5    1.84-2.84  7.09      65.1
==============  =========  ============  ===========  =========  ========  =========

64 MHz lies between codes 6 and 11 at every crossing, the largest band
step is 3.35 MHz, and the least overlap is 5.65 counts. Kvco leaves the
58 to 105 MHz/V range at four crossings. It rises where res_high_po is
low and the transistors are cold (ff_1v98_m40, 108.7 MHz/V at code 0), and
falls where the resistor is high and the transistors are hot
(ss_1v62_125, ff_1v98_125_rh). At the hot slow crossings the frequency
also grows least linearly with the current, so Kvco at code 15 falls to
43.4 MHz/V (ss_1v62_125) and 52.6 MHz/V (ss_1v62_125_rl). At the code
nearest 64 MHz it stays between 50.6 and 98.4 MHz/V. The spread over the
crossings (43 to 109 MHz/V) is wider than the range, so no common scale
of the currents can bring every crossing inside it. R1 is the same
material as RV, so Ip R1 moves the other way wherever the resistor corner
causes the change. The loop's phase margin at these crossings is left to
the model.

3. Design failures
------------------

3.1 Multi-finger mirror devices
    The first IBAND receiver was an nfet_01v8 of W 7, L 2 and nf 7.
    ngspice stopped on it with "Pclm is not positive" from the bin that
    the model picked, and W 4 with nf 4 gave about 30% less current than
    four single-finger devices of W 1. Every mirror device is now a
    single-finger unit, repeated with mult in the receivers and as
    separate leg instances in the legs.

3.2 Standard-threshold PMOS in the summing diode
    With pfet_01v8 (W 8, L 0.5) for MPD and the starve sources, Vsg was
    1.12 V at tt_1v80_27 and 1.24 V at ss_1v62_m40 at 15 uA, so PB sat
    near 0.4 V at the slow corner and left MSW and the sinks without
    headroom. The ring there ran too slowly for the bench to collect its
    cycles. The summing diode, its copy MPN and the starve sources are now
    pfet_01v8_lvt, with Vsg near 0.78 V at ss_1v62_m40.

3.3 Standard-threshold PMOS switch in the ring
    With a pfet_01v8 switch, frequency per unit of bias current at
    ss_1v62_m40 was 13% below typical, because a switch threshold near
    1.1 V at -40 C limited the ramp current. A pfet_01v8_lvt switch moved
    the code-8 frequency at the slow corner from 22% below typical to
    9% below in the first sizing.

3.4 MIM capacitors as the ring load
    A 3 um by 3 um cap_mim_m3_1 on each ring node with minimum switches
    made the frequency follow the capacitor corner (about 15% either way)
    as well as 1/VDD. With a fixed bias current the slow corners fell
    under about 42 MHz from 51 MHz at typical, while ff_1v62_125 rose by
    30%. Loading each node with the
    gate area of the next stage's switches held the spread at fixed
    current within 6% over the corners and crossings.

3.5 Switch length
    With L 1 switches the frequency grew less than linearly with current,
    so Kvco at code 15 was 30% below Kvco at code 0. With L 0.35 the
    relation was nearly linear, but frequency per unit current at
    ss_1v62_m40 rose 25% above typical. L 0.75 was kept as the compromise.

3.6 Ring wire loads
    Adding the 2 fF wire estimates to the ring nodes lowered every band by
    about 8%, so 64 MHz moved to code 10 at typical. RV was shortened and
    the base and band ratios were set again afterwards.

3.7 Leg mismatch at the MSB step
    With W 1, L 2 leg and receiver units the code 7 to 8 step had a sigma
    of 0.49 MHz over 30 samples at tt_1v80_27 (1.75 to 3.60 MHz). W 2,
    L 4 units halved it to 0.24 MHz.

3.8 Cycle count in the bands bench
    The bench first took the number of cycles as the measured span
    divided by the first period, rounded. At the top codes the first
    periods were still settling, the count came out one cycle short, and
    single band steps read 5.4 MHz. The bench now counts rising CLK edges
    in the stored samples.

3.9 Slow extracted ring
    The currents of section 3.6 were set against 2 fF of estimated wire
    on each ring node. The extracted ring nodes carry 6.2 to 8.2 fF, so
    every band was about 15% slower. At tt_1v80_27, f at code 8 fell to
    54.28 MHz and 64 MHz moved to code 12. At ss_1v62_m40 code 15 gave
    63.29 MHz, and Kvco fell to 50.0 to 75.8 MHz/V over the three corners
    (extracted, section 4.5). All three currents were raised together by
    about 1.18. RV went from L 60 to L 47 (29.9 to 23.5 kOhm), the base
    ratio from 3/8 to 4/9 of IBASE (MBM m 4, MBD m 9), and the leg unit
    from IBAND/6 to IBAND/5 (MLD m 5). The ring wiring was trimmed by
    about 0.35 fF per node as well (section 5.6). Section 1 gives the
    result.

3.10 Start-up drift in the bands bench
    The bench first ran each point for 400 ns from EN, with VCTRL set
    through R1 (43 kOhm) into C2, and counted cycles from the third CLK
    edge. EN's start-up lifted VCTRL by 2.1 mV through the VCO's input
    capacitance, and that decayed with R1 C2 (160 ns), so at code 0 and
    0.80 V the period fell by 0.37% over the run. The switched legs add a
    smaller drift of IBAND at the top codes. Every band therefore read 0.11
    to 0.25% high at tt_1v80_27, which also explains why a count over 200 ns
    read higher still (``doc/notes/ci.rst``, section 3). The bench now sets
    VCTRL through 0.5 kOhm and measures each point only after it has
    settled (section 1.1).

3.11 Switch length on the regulated ring
    On VREG with the L 0.75 switches of section 3.5, the frequency grew
    about as the 0.65th power of the starving current. Kvco at code 8 and
    0.8 V was 43 MHz/V at tt_1v80_27, and the sixteen bands spanned only
    51 to 80 MHz (scratch schematic of the regulated VCO with 7 fF on each
    ring node). With L 0.35 switches, the NMOS one low-threshold, code 15
    ran 1.83 times as fast as code 0 for 1.99 times the current, and Kvco
    rose to about 60 MHz/V. Section 3.5's objection to L 0.35, a slow
    corner 25% faster per unit current, came from the lower VDD there. On
    VREG the swing is the same at every corner.

3.12 Share of the V-to-I current
    The first folded V-to-I mirrored 4:1 into SUM across 96 kOhm, about
    22 uA at 0.8 V against 8 uA of legs at code 8. The bands then spanned
    60 to 77.5 MHz at tt_1v80_27 and code 0 already ran at 66 MHz at
    ff_1v98_125, so 64 MHz fell outside the bands there. The mirror was
    halved, RV set to about 98 kOhm with a 3.3 uA offset, and the base
    raised from 4/9 to 6/9 of IBASE (same scratch schematic).

3.13 V-to-I amplifier
    In scratch schematic runs a standard-threshold M1 was too weak at
    ss_1v62_m40, so M1 and M1B are low-threshold. A PMOS input half with a
    plain mirror load did not drive G over the window in those runs, so
    its two currents are mirrored into G, one through MLN3, MLN4 and
    MLP3. A Miller capacitor alone left too little margin,
    and 45 kOhm was put in series with it. On the extracted VCO
    at ff_1v98_125 the loop then had 58.7 degrees against the 60 of the
    vi_pm row (``signoff sim signoff/ditlok.toml vi --corner ff_1v98_125``).
    Widening the capacitor from 10 to 14 um brought it to 66.7 degrees.

3.14 Regulator margin with the ring off
    With 22 kOhm in series with the regulator's 0.21 pF the phase margin
    with EN low was 61.9 to 66.2 degrees (scratch schematic at the three
    corners), close to the 60 of the reg_pm row, because the pass device
    then carries only the divider's 5 uA. 45 kOhm gives 68 to 74 degrees
    with the ring off and more with it running.

3.15 Band sweep settling on the regulated ring
    With 30 ns of settling after a level step, the bands bench read the
    codes that it swept upwards up to 1% high and those swept downwards up
    to 1.5% low at 0.8 V (extracted, tt_1v80_27, against the vcostep deck
    held at each code). 60 ns left 0.3% and 100 ns with 150 ns after a
    code step left 0.03 to 0.07%, so the bench settles 100 and 150 ns. Its
    transient grew from 12.3 to 22.4 us.

4. Layout
---------

The VCO is drawn by one Magic script, ``layout/ditlok_vco.tcl``. It places
every transistor, resistor and capacitor from the kit's device generators,
each with its own guard ring, and draws all wires with coordinates
computed in the script. Devices sit in rows whose guard rings share one
bottom line, and every ring carries m1 along two opposite sides, so the m1
rail of a row ties the ring, well and supply source of each unit to its
supply. Wiring channels between the rows hold horizontal m3 tracks. Each
terminal reaches its track through an m2 stub, and m4 risers join tracks
of one net in different channels.

``make build/layout/ditlok_vco.gds`` draws the cell into
``build/layout/``. The cell measures 71.5 um by 69.4 um (4960.6 um², the
``ditlok_vco.area_um2`` figure of ``signoff run signoff/ditlok_vco.toml
--only lvs,pex``). Sections 1 and 2 were simulated on the earlier layout,
before the regulator and the folded V-to-I, and no bench has run on this
one yet.

The band legs and receivers fill the bottom of the cell. Above them the
ring block stands at the right (from x = 31.4 um) and the V-to-I at the
left (up to x = 31.0 um). The regulator's resistors, MC, MP and amplifier
run along the top. The rows are listed below from the top, with their
bottom edges.

====  ===================================================================  ===========
Row   Contents                                                             Bottom (um)
====  ===================================================================  ===========
RA    amplifier: MT, MA with MB, MLA with MLB, turned to face CR below     65.38
top   divider and RC at the left, MC over the ring, MP                      54.34
R1    starve sources MP1 of the five stages, MPD (down into C2), MPN, MPU  42.81
R2    switches MP2, PMOS clamps, MR1P, MR2P, shifter and driver PMOS       35.89
R3    switches MN2, NMOS clamps, MR1N, MR2N, shifter and driver NMOS       25.94
R4    starve sinks MN1, MSW, MND, MNP                                      19.87
VR    RZ, RV1, RV2, RV3                                                    47.27
VP    M1 with M1B, MPB with MTP, MIP1 with MIP2, ML1, ML2, MLP3, MLP4      41.13
VN1   MI1 with MI2, MLN1 with MLN2, MLN3 with MLN4                         28.58
VN0   MNV with the two MNS fingers, MOFF, MNB and MTN                      19.87
R5    band-leg switches MS, turned by 90 degrees                           14.20
R6    band-leg mirrors MM, turned by 90 degrees                            8.24
R7    IBASE diode and base units, IBAND diode units                        0.00
====  ===================================================================  ===========

The ports are labelled in the top cell as listed below.

==========================  =====  ==========================================
Port                        Layer  Place
==========================  =====  ==========================================
VCTRL, VIF                  m3     left ends of their tracks in CV1
VIR                         m2     bar joining M1's two drains
B0, B1, B2, B3              m3     left ends of their tracks above R5
IBAND, IBASE                m3     left ends of their tracks above R7
EN                          m4     riser right of the output driver
VCAL                        m3     track in CR at MA's gates
VREG                        m4     bus along R1
VRS                         m2     pad on the top end of the divider
CLK                         m4     riser over the output driver
VDD, VSS                    m4     risers at the left edge
==========================  =====  ==========================================

4.1 Band legs and receivers
    The 15 legs are identical columns of MS over MM at a pitch of 4.1 um,
    all in one orientation, with drains facing up. A dummy column ends the
    row on each side. Its gates, drains and sources are tied to VSS, so
    LVS drops it as a shorted dummy. The bits are spread as 3 2 3 1 3 2 3 0
    3 2 3 1 3 2 3 from left to right, so every bit has its centroid at the
    middle leg. The five MLD units are the same device in the same
    orientation and sit in R7 with the middle unit under the middle leg.
    The nine MBD and six MBM units flank them as D M D M D M D on both
    sides, and the ninth MBD unit takes the far right.

4.2 Ring
    The stages stand in the order 2 4 1 3 5, one column each at a pitch
    of 4.42 um (switch and clamp slot). The switches are turned so that
    their drains face right. A stage's input vertical runs from gate to
    gate at the switch's centre, and its output vertical half a pitch to
    the right, reached from both drains by m2 jogs on which the clamp's
    drain lies. In this order every ring node runs from an output to the
    next input 2.5 pitches away, so the five routes are one shape moved by
    half a pitch each time: the same verticals, jogs and 11.05 um track,
    each track crossed by four verticals of other nodes, with no padding.
    Every vertical has another vertical half a pitch away on either side,
    and the outer two have the VSS ties of the shields there.

    C2 holds the tracks in order N1 to N5 from the top, each with a VSS
    shield above it and N1 to N4 with one below it as well. N5 alone also
    drives gates outside the ring, those of MR1N (at the corner of its
    lower jog) and MR1P (beside its clamp), which add about 0.9 fF. Its
    lane therefore lies at the edge of C2 with no shield below, which
    takes off about as much. The source nodes PS and NS are straight m2
    verticals from the starve devices to the switches.

    The wiring capacitance of each ring node is listed below. It was
    printed by ``meas/ring_loads.tcl`` from the flat extraction that the
    layout build makes (``make build/layout/ditlok_vco.gds``), and the
    netlist written by ``signoff extract signoff/ditlok_vco.toml
    ditlok_vco`` gives the same values within 0.01 fF. The build fails
    when the spread, largest minus smallest over the mean, exceeds 5%.

    ====  ====  ====  ====  ====  ====  ======
    N1    N2    N3    N4    N5    Mean  Spread
    ====  ====  ====  ====  ====  ====  ======
    7.77  7.75  7.73  7.76  7.99  7.80  3.3%
    ====  ====  ====  ====  ====  ====  ======

    The values are in fF. The shields take about 1.7 fF of each (1.1 fF
    of N5), and 1.3 to 1.5 fF is coupling to the other ring nodes. The
    earlier layout's nodes carried 5.9 to 7.9 fF (section 5.5).

4.3 Regulator and V-to-I
    Pairs and mirrors are single devices of several fingers that share
    their diffusions. Magic extracts them finger by finger, so the
    simulations see single-finger devices (section 3.1). The input pairs
    MI1 with MI2 and MIP1 with MIP2, the output pair M1 with M1B and the
    amplifier pair MA with MB have two fingers each in the order ABBA. The
    load mirrors share their source, and MNV sits with the two MNS
    fingers. The V-to-I's ten IBASE units (MOFF, MNB, MTN) are one device
    of ten fingers, the regulator's MT one of two, and MP has four
    fingers of 5 um.

    The resistors are snakes of res_high_po_0p35 with all ends at their
    feet. Magic extracts a snake of nx segments of length l as nx l - 4.29
    + 0.13 nx um, and the script sets l from that (extracted 49.99, 19.99,
    29.01 and 40.03 um for 50, 20, 29 and 40 um).

    The two compensation capacitors sit over devices that are wired in m1
    and m2 only: the regulator's over the divider, with its plate meeting
    the GP track, and the V-to-I's over MIP1, MIP2, the PMOS load mirrors,
    RV2 and RV3, with G rising to its plate strip and CZ leaving its top
    plate for RZ.

    MC lies right over R1. Its gates are joined along its foot and go down
    to the m1 line on the ring tops of R1, which MP's drains, RC and MPD's
    ring also reach. That line meets the 0.8 um m4 VREG bus along R1 at
    both ends of the ring, where risers also join R2's VREG rail.

    VCTRL, VIF, VIR and G stay within the V-to-I, at least 4 um from the
    ring's metal. CLK leaves the output driver at the right edge.

4.4 Verification
    ``signoff run signoff/ditlok_vco.toml --only drc`` passes (KLayout deck
    and Magic rules), and ``--only lvs,pex`` passes lvs and pex. The
    schematic side of these runs was a netlist of the revised circuit
    written in xschem's form while the sheets were redrawn. The planted
    fault ``tests/faults/vco_leg_via.patch`` leaves the switch of the bit-0
    leg off SUM. Applied to a copy of the project, it makes ``signoff
    extract`` report SUM split into two nets. ``signoff run`` (whole CI)
    was not run.

4.5 Bands, extracted against schematic, earlier sizing
    The figures below were printed by ``signoff sim signoff/ditlok_vco.toml
    bands --corner CORNER`` with the earlier sizing (RV L 60, base 3/8 of
    IBASE, legs of IBAND/6) and the earlier layout before the trim of
    section 5.6, with ``--schematic`` for the first column and on the
    extracted netlist for the others. The schematic no longer carries the estimated wire
    loads, so its column is the bare circuit. Section 3.9 gives the fix,
    and section 1 the figures with the present sizing.

    ========================================  ===========  ===========  ===========  ===========
    Figure                                    Schematic    Extracted    Extracted    Extracted
                                              tt_1v80_27   tt_1v80_27   ss_1v62_m40  ff_1v98_125
    ========================================  ===========  ===========  ===========  ===========
    f at code 8 (MHz)                         69.97        54.28        48.31        53.63
    Code nearest 64 MHz                       6            12           15           13
    Kvco over all codes (MHz/V)               72.8-97.3    56.5-75.8    50.0-69.6    57.2-70.1
    Band step (MHz)                           2.76-3.60    2.14-2.80    2.03-2.75    2.04-2.45
    Least overlap of adjacent bands (counts)  9.63         7.47         6.55         7.63
    VCO supply power at code 8 (uW)           102.3        103.5        69.4         158.0
    ========================================  ===========  ===========  ===========  ===========

    Every band at tt_1v80_27 was 22% slower extracted than on the bare
    schematic and 16% slower than with the 2 fF estimates (64.27 MHz at
    code 8), so 64 MHz moved from code 8 to code 12. At ss_1v62_m40 code
    15 gave 63.29 MHz at VCTRL = 0.80 V, which left 64 MHz above the top
    band. The overlap row held at all three corners.

5. Layout failures
------------------

Sections 5.1 and 5.5 to 5.6 concern the earlier layout, in which RV and the
folded ring of section 4.5 stood.

5.1 Resistor ends
    The script first found RV's terminals from the bounding box of every
    contact in the generated cell. That box took in the contacts that the
    generator draws along the guard ring, so the vias missed both ends and
    LVS reported VS and both ends of RV unmatched. The ends were then
    taken from the contacts within 0.5 um of the resistor's axis. The
    snakes of the present layout take them from the guard ring's metal.

5.2 Unused gate contacts
    Devices with both gate contacts (MS and MSW) use only one. At L 0.15
    the generator's m1 on the other contact is 0.067 um², under the 0.083
    um² of rule m1.6. That contact now gets an m1 pad of the minimum area.

5.3 Via pads on the turned switches
    Drain and source contacts of an L 0.15 device are 0.44 um apart. The
    first via pads were 0.32 um long in y whatever the orientation, so on
    the turned leg switches they stood 0.12 um apart (rule m2.2 asks for
    0.14 um). The m1 and m2 pads now lie along the contact stripe.

5.4 Small m3 islands
    Via stacks that end in a row, and the B0 and VCTRL tracks, which have
    one connection each, left m3 pieces under the 0.24 um² of rule m3.6.
    Stacks now carry a 0.5 um square of m3, and the input tracks run out
    to the left edge of the cell.

5.5 Ring wire load
    The first extraction of the earlier layout gave 7 to 8.6 fF of wiring
    on each ring node. The output and input verticals of a column ran
    0.52 um apart across the channel, and the tracks were ordered N1 to
    N5, so consecutive nodes lay side by side. Stepping the output
    vertical 0.8 um away and ordering the tracks so that neighbours are
    two stages apart brought the nodes to 6.2 to 8.2 fF and moved f at
    code 8 from 52.56 to 54.28 MHz (extracted, tt_1v80_27).

5.6 Ring wire trim
    With the currents set again (section 3.9), moving the switch drain
    vias to the ends of their stripes and narrowing the margins of C2
    took about 0.35 fF off each node of the earlier layout, which then
    carried 5.9 to 7.9 fF. The folded order still gave hops of one and two
    columns, padded to the longer, so the nodes differed by 32%. The
    staircase of section 4.2 replaced it.

5.7 Stubs crossing in a shared channel
    In the first V-to-I layout, stubs rose from VN1 and fell from VP into
    CV1 at the same x, so LVS found BL, BN1 and G shorted and MI1, MI2
    and the mirrors merged. The left part of VP now holds only M1 with M1B
    and MPB with MTP, whose tracks (VC, PBI, TP, G) lie above every track
    that VN1 reaches.

5.8 Gate and drain stubs of one small device
    MPU's gate stub and its drain stub to C1 stood 0.22 um apart, and so
    did MNP's gate and drain stubs to C3, which shorted EN to PB and NB to
    ENB. MPU's drain now reaches C0 only, with C1's PB joined to C0 by a
    riser, and MNP's drain steps 0.6 um aside in m1 before its via.

5.9 Resistor lengths
    The first snakes were drawn as nx l - 0.46 (nx - 1), and Magic
    extracted them 4 to 18% short (16.43 um for RC's 20 um), which LVS
    reported. The end contacts take about 2.15 um each and every bend adds
    0.13 um, and the segment length is now set from that (section 4.3).

5.10 Supply stacks placed from a PMOS's outline
    The stacks that join MLA and MLB to MP's ring were placed 0.1 um
    outside the outline of MLA and MLB, which includes the n-well margin,
    so they missed the ring metal. MP and the shifter's PMOS formed a VDD
    island of their own. The riser now lands on the mirror's source stripe.

5.11 Extraction settings
    The layout's own extraction first disabled every extraction step and
    enabled capacitance and coupling alone. Couplings then came out 20 to
    150 times larger than in ``signoff extract`` (141 fF between B2 and B3
    against 6.7 fF). The default extraction agrees with it.

5.12 Restorer load on N5
    With a shield on both sides of every lane, N5 carried 8.98 fF against
    7.94 to 7.98 fF on the other nodes, a spread of 12.7%. MR1P's gate
    alone took 0.62 fF however its jog ran, and MR1N's 0.24 fF. N5's lane
    now has one shield (section 4.2), which gives 3.3%.

6. Schematic
------------

The three sheets (``ditlok_vco``, ``ditlok_vco_leg`` and
``ditlok_vco_stage``) are drawn with wires in signal-flow order, with VDD
at the top, VSS at the bottom, inputs at the left and CLK at the right.
The fifteen legs stand in two columns, B0 to B2 on the left and B3 on the
right, and their IBAND, bit, VSS and SUM lines are drawn as buses. The
summing stack, the base mirror and the NB copy lie above the ring, and the
clamps hang from the ring nodes between the stages. Net labels remain only
on ports, supplies, PB, NB, EN and ENB, and every other internal net
carries its name on its wire. The reason for each size is written beside
its device. ``make schematic-plots`` draws the sheet as
``doc/plots/ditlok_vco_schematic.png``.

The netlists were compared with those recorded before the redraw by
``tests/netlists.test``. Cases netlists-11 (``ditlok_vco`` with its legs
and stages) and netlists-12 (``ditlok_vco_stage``) found them unchanged
device for device, node for node and size for size, so no figure of this
note changes and the layout and its LVS stand.

7. Ring supply and V-to-I
-------------------------

7.1 Regulator
    ``ditlok_vco_reg`` holds VREG at 5/3 of VCAL (1.333 V with VCAL at
    0.8 V). An NMOS pair (nfet_01v8_lvt, W 4, L 1) with a PMOS mirror
    compares the tap of a five-unit res_high_po divider (two units above
    the tap, three below, about 56 kOhm each) with VCAL and drives the gate
    of a pfet_01v8_lvt pass device (W 20, L 0.5). The tail is two units of
    the IBASE diode (about 1.1 uA). A 0.21 pF MIM capacitor in series with
    45 kOhm from VREG to the pass gate sets the dominant pole, and 1.25 pF
    of MOS gate decouples VREG. The divider draws about 5 uA, which keeps
    the pass device conducting with the ring off. VCAL sees only a gate.

    The loop is opened at VRS, the top of the divider, which the level
    above ties to VREG. The reg bench takes the loop gain with Tian's
    method there with the ring off, at code 0 and 0.45 V, at code 8 and
    0.8 V and at code 15 and 1.15 V, and then sweeps VDD down at code 15
    and 1.15 V for the dropout. The operating point of a ring is its
    balanced state, in which every stage conducts its whole starving
    current, so both cases take the load on the heavy side. The regstart
    bench ramps VDD from 0 in 2 us with EN following it.

7.2 V-to-I
    ``ditlok_vco_vi`` forces VIR, the drain of M1 (pfet_01v8_lvt, W 8,
    L 2), to VCTRL across RV (three res_high_po units, about 98 kOhm). The
    amplifier has an NMOS pair and a PMOS pair (nfet_01v8_lvt and
    pfet_01v8_lvt, W 8, L 1) whose outputs are summed at M1's gate G, so
    that it works from 0.45 to 1.15 V at every corner. M1B copies M1's
    current into VC, where MOFF (six IBASE units, about 3.3 uA) takes a
    fixed part and MNV with MNS (1:2) mirror the rest into SUM. The
    current into SUM is therefore about 2 (VCTRL/RV - 3.3 uA), with no
    threshold in it, and it is still about 5 uA at 0.45 V. A 0.29 pF MIM
    capacitor with 45 kOhm from VIR to G compensates the loop. The vi
    bench opens it at VIF, the amplifier's feedback input, which the level
    above ties to VIR.

7.3 Share of the currents
    Kvco, the band step and the tuning range are set by the shares of the
    three currents at code 8. The V-to-I carries about half at 0.8 V, so
    that Kvco stays above 40 MHz/V at 0.45 V at ss_1v62_m40, the legs
    about a third, so that the 16 bands span about 1.8 to 1 and put 64 MHz
    between codes 6 and 11, and the base the rest.
