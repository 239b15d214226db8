Divide-by-8
===========

1. Design
---------

``ditlok_div8`` is a four-stage Johnson counter of TSPC flip-flops, all
clocked by CLK. Each stage is the nine-transistor TSPC flip-flop, whose
output Y takes NOT D on the rising edge. The stages are chained directly
and an inverter closes the loop from Y3 to D0, so the loop holds five
inversions and the counter runs through eight states. DIV is Y3 through a
second inverter. A ripple of three toggle stages was not used, because its
last stage would be clocked at a quarter of CLK and at 20 MHz its dynamic
nodes would have to hold for 100 ns at ff_1v98_125. In the synchronous
counter no node holds for more than half a CLK period.

Every p device in the divider is 0.25 um long. At ff_1v98_125 an off
pfet_01v8 of W/L 0.42/0.15 leaks 15 nA and one of L = 0.25 um leaks
0.35 nA, against 0.07 nA for the nfet.

Stages 0 and 2 (``ditlok_div8_tspc_set``) reset high and stages 1 and 3
(``ditlok_div8_tspc_clr``) reset low. Stages 1 to 3 would take their reset
values from their D inputs anyway. Stage 0 would not, so its stage 1
pull-down has an nfet in series gated by RSTB, which keeps D0 (high in reset)
from pulling A0 low. While RSTB is low, every state node is driven: A and Y
of the set stages by pfets, B and Y of the clear stages by a pfet and an
nfet, and the A nodes of the clear stages by their own D. The state
therefore holds with CLK running or stopped at either level. The states
after release are listed below.

=============  ====  ====  ====  ====  ===
CLK edge       Y0    Y1    Y2    Y3    DIV
=============  ====  ====  ====  ====  ===
In reset       1     0     1     0     1
1              0     0     1     0     1
2              0     1     1     0     1
3              0     1     0     0     1
4              0     1     0     1     0
5              1     1     0     1     0
6              1     0     0     1     0
7              1     0     1     1     0
8              1     0     1     0     1
=============  ====  ====  ====  ====  ===

DIV is high in reset, falls on the fourth CLK edge after release and rises
on the eighth, then on every eighth edge.

The ports are listed below in netlist order.

=====  =========  ====================================================
Port   Direction  Function
=====  =========  ====================================================
CLK    in         VCO clock, rising edge active
RSTB   in         low holds the reset state
DIV    out        CLK divided by 8, to the PFD's FB input
VDD    inout      supply
VSS    inout      ground
=====  =========  ====================================================

DIV carries a 10 fF wire load estimate towards the PFD and CLK a 5 fF
estimate from the VCO.

2. Results
----------

The figures below are schematic simulations from ``benches/div8.sp``. CLK
and RSTB come through two sky130_fd_sc_hd__inv_2 stages each, and DIV
drives the FB input of a ``ditlok_pfd`` instance. The first-edge count is
the worst over eight release phases at 64 MHz and two at 20 and 200 MHz.
The ratio is the CLK period count between the first two DIV edges. Power is
taken from the divider's own supply at 64 MHz. In the hold runs RSTB is low
for 2 us, with CLK running at 20 MHz, parked low or parked high, and in the
parked runs CLK starts 20 ns after the release.

=====================================  ===========  ===========  ===========
Figure                                 tt_1v80_27   ss_1v62_m40  ff_1v98_125
=====================================  ===========  ===========  ===========
First DIV edge, 64 MHz (CLK edges)     8            8            8
First DIV edge, 20 MHz (CLK edges)     8            8            8
First DIV edge, 200 MHz (CLK edges)    8            8            8
Ratio, 64 MHz                          8.000        8.000        8.000
Ratio, 20 MHz                          8.000        8.000        8.000
Ratio, 200 MHz                         8.000        8.000        8.000
Power, 64 MHz (uW)                     4.43         3.47         5.79
Phase window (ps)                      30           60           20
First DIV edge inside the window       7            7            7
First DIV edge after 2 us hold         8, 8, 8      8, 8, 8      8, 8, 8
=====================================  ===========  ===========  ===========

The phase window is found by stepping the release from 100 ps before a
CLK edge to 100 ps after it in 10 ps steps at 64 MHz, so its width is known
to about 10 ps. A release that comes up to the window's width after a CLK
edge (both at 50% of the supply) still lets that edge count, because B0 is
still discharging when A0 falls. DIV then rises on the seventh edge after
the release, one CLK period early. The widest window, 60 ps at
ss_1v62_m40, is 0.4% of the 64 MHz period. No release gave a ninth edge.

Scratch runs outside the bench, before the wire estimates were added,
divided correctly up to 800 MHz at ss_1v62_m40 and down to 5 MHz at
ff_1v98_125 with 5 ns input ramps. The bench was not run over mismatch
samples or at the crossings.

3. Release window with gated feedback
--------------------------------------

The first reset gated the loop inverter into a NOR with RST, so D0 was held
low in reset. After release, D0 rose only after the RST inverter and the
NOR, and a release up to 130 ps before a CLK edge was missed by that edge.
The first DIV edge then came on the ninth CLK edge for 130 ps of phase at
tt_1v80_27. Stage 0 now has an nfet gated by RSTB in series with its
stage 1 pull-down, so RSTB releases A0 directly. The window shrank to 20 to
60 ps over the corners and moved to the other side of the edge.

4. Net names differing only in case
-----------------------------------

In the first netlist the stage 2 stack node was called y and the output Y.
SPICE names are not case-sensitive, so the two were one node and the set
stages never reached the high state. Internal nodes now have distinct names
(S1P, S1N, S2N, S3N).

5. False failure from a coarse time step
----------------------------------------

A scratch run at 10 MHz at ff_1v98_125 with a 200 ps time step showed a
ratio of 5. The CLK edge was resolved in two steps, and the hold race
between B and the next D inside stage 0 came out wrong. With a 10 ps step
the same circuit divides by 8 down to 5 MHz. The bench limits the step to
37 ps.

6. Time step collapse at a clock breakpoint
-------------------------------------------

With a 20 ps step, and again with a 40 ps largest step, ngspice stopped at
175 ns in the 20 MHz runs with a step of 1e-23 s, reporting trouble at the
reset source. Both values divide the clock's breakpoints exactly. The bench
now uses a 13 ps print step and a 37 ps largest step.

7. Testbench memory and run time
--------------------------------

The first bench kept every run's vectors, and ngspice grew to 4.5 GB.
Each run's plot is now destroyed once its figures are taken. With the step
capped at 13 ps the bench took 18 minutes at typical, most of it in the
2 us hold runs. The 37 ps largest step brings it to about 6 minutes at
each corner, and the tt results matched the 13 ps run.

8. Edge count near the release
------------------------------

The window scan first counted CLK edges from the first crossing found
after the release. When the release fell on the rising ramp of an edge,
the search skipped that edge, and releases up to 23 ps before an edge at
ss_1v62_m40 read as seventh-edge cases. Those runs in fact gave the eighth
edge. The scan now counts from the edge that it steps through.

9. Schematic
------------

The three sheets (``ditlok_div8``, ``ditlok_div8_tspc_set`` and
``ditlok_div8_tspc_clr``) are drawn with wires, and the script that typed
them out has been removed. Each stage is drawn as its three TSPC stages
from left to right, with the reset devices beside the nodes that they
hold. In ``ditlok_div8`` the four stages form one chain clocked from a CLK
line above them, RSTB and RST run below them, and D0 returns from the loop
inverter along the top. ``tests/netlists.test`` case netlists-8 found the
netlist of ``ditlok_div8`` with both stage cells unchanged device for
device.
