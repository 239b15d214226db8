Loop filter
===========

1. Design
---------

R1 is res_high_po 0.69 um wide and 75.3 um long (36 kOhm at typical). C1 is
four cap_mim_m3_1 plates of 74.85 um square (45 pF in all) from NC1 to VSS,
and C2 is one plate of 47.3 um square (4.5 pF) from VCTRL to VSS. Every MIM
has its bottom plate on VSS.

Each hold switch is a T-switch of two transmission gates in series. Every
gate is nfet_01v8_lvt W/L 40/0.15 in parallel with pfet_01v8_lvt W/L
32/0.35, which gives about 0.5 kOhm per T-switch at ss_1v62_m40 with both
sides at 0.8 V. While CAL is low the middle node is tied to VTRK through
the smallest LVT gate that has a model (0.42 um), so the inner gate sees
only the buffer's offset. The inner gate's own drain junctions then set the
leakage, which is why it is the same at every level in the table below.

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
