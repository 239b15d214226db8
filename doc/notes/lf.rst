Loop filter
===========

1. Design
---------

R1 is res_high_po 0.69 um wide and 90.4 um long (43 kOhm at typical). C1 is
four cap_mim_m3_1 plates of 74.85 um square (45 pF in all) from NC1 to VSS,
and C2 is one plate of 43.2 um square (3.8 pF, C1/12) from VCTRL to VSS.
Every MIM has its bottom plate on VSS.

Each hold switch is a T-switch of two transmission gates in series. Every
gate is nfet_01v8_lvt W/L 40/0.15 in parallel with pfet_01v8_lvt W/L
32/0.35, which gives about 0.5 kOhm per T-switch at ss_1v62_m40 with both
sides at 0.8 V. While CAL is low the middle node is tied to VTRK through
the smallest LVT gate that has a model (0.42 um), so the inner gate sees
only the buffer's offset. The inner gate's own drain junctions then set the
leakage, which is why it is the same at every level in the table below.

The sheet ``ditlok_lf`` is drawn with wires. Each T-switch is drawn around
its middle node, with the PMOS devices above and the NMOS devices below, and
the filter sits to the right with VCTRL as the output. After the redraw,
case netlists-9 of ``tests/netlists.test`` found the netlist equal to the
recorded one device for device. ``make schematic-plots`` prints the sheet
to ``doc/plots/ditlok_lf_schematic.png``.

2. Results
----------

The figures below are schematic simulations from the lf testbench. Settling
is the worst of VCTRL and NC1 against the filter's VCAL pin 250 ns after CAL
rises, with VCAL fed from 0.8 V through 100 Ohm and 2 pF. Leakage is the
worst of VCTRL and NC1 with the switches open and VCTRL at 0.45, 0.8 and
1.15 V.

==========================  ==========  ===========  ===========
Figure                      tt_1v80_27  ss_1v62_m40  ff_1v98_125
==========================  ==========  ===========  ===========
Settling from 0 V (mV)      0.0002      0.053        0.0003
Settling from 1.15 V (mV)   0.0000      0.71         0.0001
Leakage, worst (nA)         0.0009      0.0007       0.18
==========================  ==========  ===========  ===========

The sign-off tool reads the ff_1v98_125 settling figure (0.0003 mV) as a
missing unit prefix, so the lf testbench needs ``as_printed = ["settle_mv"]``
in ``signoff/ditlok.toml`` before that row is judged there.

3. LVT PMOS below 0.35 um
-------------------------

The first transmission gates used pfet_01v8_lvt with L = 0.15 um, and
ngspice stopped with "could not find a valid modelname". The kit models
that device only from L = 0.35 um, so every PMOS switch here is 0.35 um
long.

4. Slow settling from 1.15 V at ss
----------------------------------

With NMOS 32 um and PMOS 16 um per gate, the filter starting at 1.15 V was
still 2.9 mV above VCAL after 250 ns at ss_1v62_m40 (scratch run of the
same circuit). From 1.15 V down to about 0.9 V only the PMOS conducts, and
near 0.8 V the NMOS has little gate drive left after its body effect. The
PMOS was doubled to 32 um and the NMOS raised to 40 um, which gives 0.71 mV.

5. Testbench faults
-------------------

The two settling circuits first shared one VCAL source, so the filter that
started at 1.15 V charged the one that started at 0 V through VCAL, and the
slow case read 0.018 mV instead of 0.71 mV. Each circuit now has its own
source, pad and wiring.

Device-current probes are not reliable under the sign-off tool, because it
renumbers devices. The current into NC1 is therefore taken from the drop
across R1, divided by the resistance of a kit copy of R1 at the same corner.

6. Phase margin below 50 degrees at a crossing
----------------------------------------------

With R1 at 36 kOhm and C2 at C1/10, the pm bench printed 49.39 degrees at
ss_1v62_125_rl (R1 32.2 kOhm, C1 40.0 pF, C2 4.06 pF, Kvco 58.0 to
90.0 MHz/V), and 50.39 degrees at ss_1v62_m40_rl. The least margin belongs
to the band with the lowest Kvco (code 15 at the top of the window), whose
crossover (197 kHz) sat at only 2.0 times the zero, well below the 395 kHz
where the filter's phase peaks. The margin of such a loop is
atan(x) - atan(x/b), with x the crossover over the zero and b = 1 + C1/C2,
and x grows as R1 squared, because crossover scales with R1 and the zero
with 1/R1.

R1 was raised by 20% (75.3 to 90.4 um) and C2 lowered to C1/12, which
raises the phase peak from 56 to 59 degrees. Both changes stay in the
filter, so the drawn core is untouched. Ip R1 rises to 0.216 V at typical
and 0.235 V at ss_1v62_m40, which costs window margin but leaves 58.5 mV
against the 20 mV row. The pm bench then printed the figures below
(schematic, ``signoff sim crossings/ditlok_crossings.toml pm --corner
NAME``, 2026-12-24).

==================  ==========  ==========  ==========  =============  ============
Corner              PM (deg)    fc ratio    Ip R1 (V)   Window (mV)    Kvco (MHz/V)
==================  ==========  ==========  ==========  =============  ============
tt_1v80_27          58.37       3.3 - 4.2   0.216       84.1           66.4 - 89.8
ss_1v62_m40         57.06       3.8 - 5.2   0.235       58.5           59.1 - 85.0
ff_1v98_125         57.23       2.6 - 3.1   0.199       108.2          66.3 - 82.2
ss_1v62_125_rl      55.44       2.2 - 3.1   0.193       105.6          58.0 - 90.1
ss_1v62_m40_rl      56.18       2.3 - 3.1   0.176       130.8          74.6 - 104.7
==================  ==========  ==========  ==========  =============  ============

The fc ratio is the crossover over the zero for the lowest and highest
Kvco, computed from the bench's R1, C1, C2, Ip and Kvco with the loop gain
above. At typical and ss_1v62_m40 the least margin now belongs to the band
with the highest Kvco, whose crossover lies past the peak. ss_1v62_125_rl is
judged in CI on every landing by its phase margin and window margin rows,
in ``signoff/ditlok_pm_rl.toml`` (it was a corner of every row of
``signoff/ditlok.toml`` until the CI core time was cut, ``doc/notes/ci.rst``
section 7).


7. Planted fault that moved nothing
-----------------------------------

The first planted fault of the filter tied the middle node of the VCTRL
T-switch to VCAL instead of VTRK. The clean-clone CI run showed the hold
leakage unchanged at every corner (0.18 nA at most), so the fault was not
caught. With the switches open, both ends of the inner devices lie between
0.45 and 1.15 V while their gates sit at the rails, so each inner device is
off by at least 0.45 V whatever its middle node does, and only junction
leakage is left. The planted fault is now the outer PMOS of the C1 T-switch
drawn 3.5 um long instead of 0.35 um. A scratch run of the lf bench with
that slip gave 3.0 mV of settling at ss_1v62_m40, against 0.72 mV without
it and the 2 mV row.

8. Unnamed link in the redrawn sheet
------------------------------------

The first redraw joined the tie switches of the two T-switches with a bare
wire, and xschem named that net ``net1`` instead of VTRK, because a net
takes its name only from a label or a pin and never from a wire's ``lab``
attribute. Case netlists-9 reported the two changed tie devices. The wire
now carries a VTRK wire label, and the netlist matches again.

9. Planted fault on C1
----------------------

The second planted filter fault (``tests/faults/lf_c1_quarter_on_vctrl.patch``)
wires the top plate of C1D, one quarter of C1, to VCTRL instead of NC1. C1
falls to 34 pF and C2 rises to 15 pF, so the filter's pole and zero close
in. A scratch run of the pm bench with the patch applied gave a least phase
margin of 29.88 degrees at ss_1v62_125_rl, against 54.2 degrees without it
and the 50 degree row (``signoff sim signoff/ditlok.toml pm --corner
ss_1v62_125_rl`` in a patched clone, 2026-12-24). The model reads R1, C1
and C2 from the filter's impedance at its corner, so its figures move with
the slip. The records bench at tt_1v80_27 in the same clone gave a model
lock time of 7.405 us with its own search, against 6.280 us without
the slip.

10. Gain where each band runs
-----------------------------

The pm bench takes each band's Kvco as its slope at the VCTRL where that
band runs at 64 MHz, interpolated in the bands bench's table (0.45 to
1.15 V), for every band whose 64 MHz point lies in that window. The window
margin takes the least slope of the lock band (the code nearest 64 MHz at
0.8 V) over VCTRL at lock plus and minus Ip R1. The figures below were
printed by ``signoff sim signoff/ditlok.toml pm --corner NAME`` on
2026-12-25 (extracted core, schematic filter).

================  ========  =====  ============  ==========  ===========  =========
Corner            PM (deg)  Bands  Kvco (MHz/V)  Lock band   Kvco, swing  Window
                                                 (VCTRL)     (MHz/V)      (mV)
================  ========  =====  ============  ==========  ===========  =========
tt_1v80_27        54.68     16     38.1 - 83.4   8 (0.809)   65.6         84.4
ss_1v62_m40       57.99     14     46.2 - 73.6   11 (0.805)  45.6         45.5
================  ========  =====  ============  ==========  ===========  =========

At tt_1v80_27 code 15 runs at 64 MHz near 0.50 V, where the slope is
38.1 MHz/V, and that band now sets the least margin. At ss_1v62_m40 the
lock band's swing reaches down to 0.57 V, where its slope is 45.6 MHz/V,
so the window margin fell from 58.5 to 45.5 mV. Both come from MV nearing
cut-off at the bottom of the window (``doc/notes/vco.rst``, section 1).
