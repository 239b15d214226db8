Charge pump
===========

1. Design
---------

The pump steers a 5 uA PMOS source and a 5 uA NMOS sink either into OUT or
into a dump node, and a unity-gain buffer holds the dump node at OUT
(VTRK). The cell is split in two so that the buffer's loop can be opened in
a testbench: ``ditlok_cp_core`` holds the mirrors, the bias and the
switches, and ``ditlok_cp_buf`` holds the buffer with its 1.5 pF MIM load.

IREF enters a self-biased cascode mirror. RN (30 kOhm) lifts the cascode
gate, which is the IREF pin itself, about 0.15 V above NG, so every NMOS
source runs at about 0.23 V. The PMOS reference is fed by a copy of the
NMOS source and gets its cascode gate VCP from a replica. RV (80 kOhm)
carries 2.5 uA into a diode of half the cascode's width at half its
current, so the PMOS sources sit about 0.2 V below VDD whatever the PMOS
threshold. The same PMOS pair feeds IBAND, IBASE and the buffer's tail
bias. The matched sources are separate instances, NMOS W/L 10/10 and PMOS
W/L 40/4.

The buffer is two five-transistor OTAs in parallel, one with an
nfet_01v8_lvt input pair (W/L 60/3) and pfet_01v8_lvt mirror loads
(W/L 16/2), and one with a pfet_01v8_lvt input pair (W/L 20/2) and
nfet_01v8_lvt mirror loads (W/L 8/2). Each has a 20 uA tail, the NMOS one
from TB and the PMOS one from PG, and both drive the same output with its
1.5 pF MIM load. The NMOS half works from about 0.55 V up and the PMOS half
up to about 1.0 V at ss_1v62_m40, so at least one half carries the buffer
over the whole 0.45 to 1.15 V window, and both do in its middle.

The pump is drawn on three xschem sheets with wires. ``ditlok_cp`` joins
the core to the buffer, and ``ditlok_cp_core`` and ``ditlok_cp_buf`` hold
the devices, each with the reason for its size beside it. Internal nets
keep their names through wire labels, so the netlist that the layout
script and LVS follow is unchanged. After the redraw, case netlists-7 of
``tests/netlists.test`` found the netlist of ``ditlok_cp`` equal to the
recorded one device for device. ``make schematic-plots`` prints the core
to ``doc/plots/ditlok_cp_schematic.png`` and the buffer to
``doc/plots/ditlok_cp_buf_schematic.png``.

2. Results
----------

The figures below are schematic simulations of the pump as it now stands,
made with ``signoff sim signoff/ditlok.toml cp cpbuf`` on 2026-12-24.
Mismatch samples are the 30 fixed seeds of the cp row, each one pump swept
with UP held on and then with DN held on. The dump offsets are the worst
over OUT from 0.45 to 1.15 V while the buffer carries the full current of
the side that is off, and the idle offset is VTRK against OUT with both
sides off.

=================================  ======  ============  ============  ============
Figure                             Bench   tt_1v80_27    ss_1v62_m40   ff_1v98_125
=================================  ======  ============  ============  ============
Mismatch, nominal (%)              cp      0.059         0.070         0.176
Mismatch, worst of 30 samples (%)  cp      2.43          2.94          1.93
Mismatch, sigma of 30 samples (%)  cp      0.62          0.75          0.50
Buffer phase margin (deg)          cpbuf   73.5          76.3          71.6
Buffer unity gain at 0.45, 1.15 V  cpbuf   11.5          8.49          13.7
(least, MHz)
Dump offset sourcing (mV)          cp      23.1          31.8          20.9
Dump offset sinking (mV)           cp      29.1          34.2          29.2
Idle offset, worst (mV)            cp      4.7           4.0           6.5
IBAND, IBASE, 0.3 to 1.1 V (uA)    cp      4.998-5.000   4.996-4.998   5.003-5.006
Power at OUT = 0.8 V (uW)          cpbuf   126.1         94.6          140.3
=================================  ======  ============  ============  ============

The power includes the 5 uA reference and the 10 uA that IBAND and IBASE
deliver to the VCO. The extracted pump's
figures are in section 3.

A 1 ns pulse on both UP and DN every 125 ns with no skew between each
signal and its complement leaves less than 0.04 fC a cycle in the filter
at the three corners. Skew between UP and UPB (or DN and DNB) adds about
0.3 fC per 50 ps on each side, because the source charges its steering
node while both switches are off. That run was a scratch transient outside
the benches.

3. Layout
---------

``layout/ditlok_cp.tcl`` draws the pump and its buffer as one flat cell of
kit devices, 125.7 x 138.6 um (17,420 um2). ``make
build/layout/ditlok_cp.gds`` runs it in Magic and writes
``build/layout/ditlok_cp.gds``. Every transistor is split into single
fingers of the kit's MOS generator, each with its own guard ring, and the
rings abut along a row, so the row's taps form one strip. Dummies at the
ends of each group have gate, drain and source on the rail and tie the
ring to it, and LVS drops them as shorted dummies. The PMOS rows each sit in their own
n-well.

The rows are listed below from the top of the cell. The last column gives
the units from left to right, with D for a dummy and 1 or 2 for the
first or second device of a pair.

===  ==========================  ============  ===========================================
Row  Devices                     Unit W/L      Order
===  ==========================  ============  ===========================================
1    MPR, MPU, MPB, MPS, MPT     10/4          D R U B S T S B U R R U B S T S B U R D
2    MPCR to MPCT, MPV           10/1          D V R U B S T S B U R R U B S T S B U R V D
3    MTP, MSUD, MSUP             10/4, 2/0.15  D, 8 MTP, D MSUD MSUP D, 8 MTP, D
4    ML1, ML2, MIP1, MIP2 (LVT)  8/2, 10/2     D 1 2 2 1 D 1 2 2 1 D
5    MI1, MI2, MLN1, MLN2 (LVT)  10/3, 8/2     D 1 2 2 1 1 2 2 1 1 2 2 1 D 1 2 D
6    MT, MNTB, MSDD, MSDN        10/4, 1/0.15  D, 4 MT, MNTB, 4 MT, D MSDD MSDN D
7    MNCR, MNCD, MNCP, RN, RV    10/1          D R D P P D R D, then RN and RV
8    MNR, MND, MNP, MNV          5/10          D R D P V P D R D
===  ==========================  ============  ===========================================

The UP and DN mirrors (rows 1 and 8) and their cascodes (rows 2 and 7)
are common-centroid about the middle of their rows. The buffer's input
pairs (rows 4 and 5) are common-centroid, MNTB sits in the middle of the
tail MT, and each steering pair is mirrored about its shared source node
(SP, SN).
RN and RV are the kit's snake resistors, four segments of 8.155 um and
eight of 10.41 um, and CC is one 27 x 27 um MIM plate to the right of the
LVT rows.

A row's gates leave on one side and its diffusions on the other, each by
a metal1 stub to a metal2 track in the channel between rows, one track per
net. A net that both rows of a channel reach has one track on each side,
joined by a metal3 jumper left of the rows, so that stubs from above and
below never cross. Nets that span channels run on metal3 spines at the
left edge. All 11 ports are labelled on metal2 at the left edge (x = 0
to 0.3 um).

``signoff run signoff/ditlok_cp.toml --only drc,lvs,pex`` passes: DRC is
clean in KLayout and Magic, LVS matches, and the extracted wiring
capacitance (``ditlok_cp.wiring_fF``) is 1,596 fF. The cp bench was run at each corner without mismatch samples
(``signoff sim signoff/ditlok_cp.toml cp --corner NAME --samples 0``, with
and without ``--schematic``), and the table gives both netlists.

==============================  =============  =============  =============
Figure (extracted / schematic)  tt_1v80_27     ss_1v62_m40    ff_1v98_125
==============================  =============  =============  =============
Mismatch, nominal (%)           0.053 / 0.059  0.063 / 0.070  0.175 / 0.176
VTRK error sourcing 5 uA (mV)   23.10 / 23.11  31.82 / 31.78  20.81 / 20.87
VTRK error sinking 5 uA (mV)    29.12 / 29.13  34.22 / 34.18  29.13 / 29.18
==============================  =============  =============  =============

The extracted and schematic netlists differ by less than 0.01% in
mismatch and 0.1 mV in VTRK error. With the 30 fixed mismatch seeds at
tt_1v80_27 the extracted pump's worst mismatch is 3.31% and its mean
0.87% (``signoff run signoff/ditlok_cp.toml -j 2``, stopped after that
corner, so ss_1v62_m40 and ff_1v98_125 have no extracted samples yet). The cpbuf testbench instantiates
``ditlok_cp_core`` and ``ditlok_cp_buf`` by name, which the flat extracted
cell does not contain, so ngspice stops on an unknown subcircuit and the
buffer's loop gain can only be simulated on the schematic. A scratch copy
of this configuration with the cpbuf bench added gave 73.6 degrees at
tt_1v80_27 with ``--schematic``.

4. PMOS mirror load stalled the buffer at ss
--------------------------------------------

The first buffer used pfet_01v8 for its mirror load. At ss_1v62_m40 the
diode needs about 1.35 V of Vsg, so its gate sat near 0.25 V and the
non-inverting input device went into triode. With the 5 uA load of the up
sweep, VTRK stopped near 0.8 V. The loads are now pfet_01v8_lvt, which
keeps the diode node near 0.8 V at that corner.

5. Tail collapse at the bottom of the range
-------------------------------------------

A tail of W/L 30/2 mirrored from a W/L 10/2 diode left VTRK 33 to 40 mV
below OUT at 0.6 V with 5 uA of load, and at 0.45 V the tail node fell to
20 mV and the buffer stopped. The tail is now W/L 60/4 with its own 2.5 uA
diode, and the input pair was widened so that it runs in weak inversion at
ss_1v62_m40.

6. Buffer gain too low for the dump node
----------------------------------------

With L = 1 um input devices the loop gain was 37 dB, and VTRK moved 14 mV
per volt of OUT. At ff_1v98_125 the offset reached 14 mV at 0.45 V, enough
to share an estimated 0.4 fC with OUT at every pulse edge. The inputs are now
L = 3 um. Longer loads (W/L 16/8) cut the offset a little more but put the
mirror pole near the unity gain and dropped the phase margin to 61 degrees
at ff_1v98_125, so the loads went back to W/L 4/4 (70 degrees).

7. Self-biased PMOS cascode starved its feed at ss
--------------------------------------------------

The first PMOS reference was self-biased through a resistor, so the NMOS
leg that feeds it drained into VCP, the lowest node of the reference. At
ss_1v62_m40 the PMOS gates sit near 0.35 V and VCP near 0.2 V, which put
the leg's cascode in triode. The up current came out 0.76% low at every
OUT. VCP now comes from the replica RV and MPV, and the leg drains into
PG, which lowered the systematic mismatch at that corner to 0.07%.

8. Testbench faults
-------------------

The first cp run read about 1 mA in each pump, because the inverter pair
that drives CAL was wired so that the hold switches were closed and OUT
was shorted to VCAL. The filter is now held open.

The cpbuf testbench instantiates ``ditlok_cp_core`` and ``ditlok_cp_buf``
by name, and the sign-off tool only supplies cells that a deck names
among its library cells, so ngspice reported an unknown subcircuit. The
testbench now also holds a closed-loop copy of ``ditlok_cp``, which brings
the sub-cells in and shows that the opened loop sits at the closed loop's
operating point (within 1 pV).

In the loop-gain arithmetic, vectors of the first ac run are not visible
once the second run has made its own plot, so the first run's plot name
is kept in a variable and its vectors are read through it.

9. Buffer bandwidth at the window's ends
----------------------------------------

With its NMOS input pair alone, the buffer's tail lost about 12 uA at
ss_1v62_m40 with OUT at 0.45 V, and its unity-gain frequency fell from
9.0 MHz to 1.76 MHz. At 1.15 V the input devices ran short of drain
headroom and it fell to 4.8 MHz. No single input pair covers 0.45 to
1.15 V at 1.62 V and -40 C, so a PMOS input half was added in parallel
(section 1). Both tails were raised to 20 uA, and the NMOS half's mirror
loads widened to W/L 16/2 so that they keep its input devices in
saturation at 1.15 V. The least unity-gain frequency at the window's ends
is now 8.4 MHz (ss_1v62_m40, 0.45 V), and the row cp_buffer_ugf holds it
above 5 MHz. The buffer draws about 46 uW more at typical.

10. Dump node during one-sided pulses
-------------------------------------

While one side pulses alone, the buffer must supply or absorb the other
side's full 5 uA, and the dump node sits off OUT by the figures below
(worst over OUT from 0.45 to 1.15 V, cp bench without mismatch). The charge
left at a one-sided pulse's edges comes from the cpq bench, which sends
10 ns and 20 ns pulses through one side alone with OUT held at 0.8 V. The
difference between the two pulses gives Ip, and the remainder is what the
edges add (schematic, ``signoff sim signoff/ditlok.toml cp cpq --samples
0``, 2026-12-24).

================================  ==========  ===========  ===========
Figure                            tt_1v80_27  ss_1v62_m40  ff_1v98_125
================================  ==========  ===========  ===========
Dump offset, sourcing (mV)        23.1        31.8         20.9
Dump offset, sinking (mV)         29.1        34.2         29.2
Edge charge, UP alone (fC)        0.35        0.02         0.44
Edge charge, DN alone (fC)        0.58        1.05         0.42
Edge charge of a 10 ns pulse (%)  1.1         2.1          0.9
================================  ==========  ===========  ===========

The offset is that of an OTA carrying a quarter of its tail current, and
only a buffer several times larger would remove it. It was not mended,
because the charge that it shares is at most 2% of a 10 ns pulse, which
is within the pump's own mismatch limit, and the loop only sees one-sided
pulses while it acquires. At lock both sides pulse together, the buffer
carries only the mismatch, and the dump node stays within the idle offset
(6.5 mV at most over the window). Note that while the buffer carries Ip,
its input pair borrows about 20 fC from OUT through its gate capacitance
and returns it within about 50 ns, so the cpq bench integrates for 225 ns
after each pulse.

11. Mismatch bench compared two pumps
-------------------------------------

The first cp bench took the up current from one pump instance and the down
current from another, so in a mismatch sample it compared two pumps'
draws. The bench now sweeps one pump twice, with UP held on and then with
DN held on, and keeps the sample's mismatch across the two sweeps.
12. Snake resistors extracted short
-----------------------------------

RN drawn as four 7.3 um segments extracted as L = 25.43 um, and RV as eight
10 um segments as 76.75 um, because the end contacts take part of the
first and last segment. LVS refused both. The segments are now 8.155 um
and 10.41 um, which extract as 29.2 and 80.03 um.

13. Via and contact enclosures
------------------------------

Square via1 cuts of 0.26 um left 0.055 um of metal1 on every side, where
via.5a asks for 0.085 um on two opposite sides, and the mcon on the
resistor ends failed m1.5 in the same way. Both are now drawn 0.06 um
longer along the stub.

14. Rings of unequal height
---------------------------

Where a row changes unit height (for example from MTP to the up switches)
the abutting guard rings put their tap contacts 0.1 um apart (licon.2).
A 1 um gap now separates units of unequal height, and the row's n-well is
painted across it.

15. MIM bottom plate spacing
----------------------------

The VTRK drop from the metal4 top plate to metal2 first sat 0.8 um from the
metal3 bottom plate, which failed capm.2b_a (1.2 um) and capm.11
(1.34 um), and its metal3 pad was below the minimum area. The drop is now
1.6 um from the plate with a 0.5 um pad.

