Phase-frequency detector
========================

1. Design
---------

``ditlok_pfd`` is a tri-state PFD of static CMOS. Two flip-flops with D tied
high (``ditlok_pfd_dff``, the six-NAND edge-triggered flip-flop with a clear
input) are clocked by REF and FB. A NAND of both Q outputs goes through four
minimum inverters and a NAND with RSTB, and its inverse clears both
flip-flops. That loop sets the least UP and DN pulse, so there is no dead
zone. RSTB low holds both flip-flops cleared. The flip-flop is
edge-triggered, so releasing RSTB while REF or FB is high does nothing
until the next rising edge.

Each Q drives a ``ditlok_pfd_out`` cell. OUT is Q through two inverters.
OUTB is Q through an always-on transmission gate and one inverter, and the
gate's delay stands in for the first inverter. The gate's p device is
1.26 um wide, which puts the OUT-to-OUTB skew near zero at typical. Each
output carries a 5 fF wire load estimate towards the pump.

The ports are listed below in netlist order.

=====  =========  ====================================================
Port   Direction  Function
=====  =========  ====================================================
REF    in         reference, rising edge active
FB     in         divider output, rising edge active
RSTB   in         low clears both flip-flops and holds UP and DN low
UP     out        pump up switch, high active
UPB    out        complement of UP
DN     out        pump down switch, high active
DNB    out        complement of DN
VDD    inout      supply
VSS    inout      ground
=====  =========  ====================================================

2. Results
----------

The figures below are schematic simulations from ``benches/pfd.sp``. REF
and FB come from two sky130_fd_sc_hd__inv_2 stages each, and every output
is loaded with one n and one p gate of W/L 2/0.5 (about 12 fF) beside its
5 fF wire estimate. The reset delay is the narrowest pulse of the lead, lag
and aligned cycles. The skew is the worst of both edges in those cycles.
Power is taken from the PFD's own supply over two aligned cycles at 8 MHz.

==================================  ===========  ===========  ===========
Figure                              tt_1v80_27   ss_1v62_m40  ff_1v98_125
==================================  ===========  ===========  ===========
Reset delay (ns)                    0.564        0.882        0.417
DN minus UP, FB 2 ns early (ns)     2.002        2.002        2.003
UP minus DN, FB 2 ns late (ns)      2.008        2.010        2.009
DN minus UP, FB 0.1 ns early (ns)   0.102        0.101        0.102
UP minus DN, FB 0.1 ns late (ns)    0.105        0.105        0.106
Least pulse peak (V)                1.84         1.66         2.01
UP to UPB skew (ps)                 4.2          26.5         10.5
DN to DNB skew (ps)                 3.6          25.3         10.4
Power, aligned, 8 MHz (uW)          4.56         3.48         8.63
UP, DN peak with RSTB low (V)       2.1e-5       1.3e-5       4.1e-4
UP, DN peak after release (V)       2.5e-5       1.5e-5       4.2e-4
==================================  ===========  ===========  ===========

A 0.1 ns offset comes through as 0.10 to 0.11 ns of net pulse at every
corner, and the least pulse reaches the rail, so the detector has no dead
zone. In the aligned cycle at typical the UP and DN pulses differ by 1 ps.
The release check runs from the RSTB edge, with REF and FB both high, to
just before the next FB edge.

The bench was not run over mismatch samples or at the crossings.

3. Slow OUTB edge through the transmission gate
-----------------------------------------------

The first driver used a 0.42 um p device in the transmission gate. A
rising Q then reached the OUTB inverter late, because the gate passes a
rising edge mainly through its p device, and OUTB fell 27 ps after UP rose
at typical and 76 ps after it at ss_1v62_m40. The falling edge was within
5 ps. Widening the p device to 1.26 um brought the worst skew to 4 ps at
typical, 27 ps at ss_1v62_m40 and 10 ps at ff_1v98_125.

4. Release window in the testbench
----------------------------------

The first release check ended at 394 ns. That window took in the FB edge
at 393 ns, which leads REF by 2 ns, so the check read the DN pulse of the
next comparison as a pulse after release. The window now ends at 392 ns.

5. Schematic
------------

The three sheets (``ditlok_pfd``, ``ditlok_pfd_dff`` and
``ditlok_pfd_out``) are drawn with wires, and the script that typed them
out has been removed. Each NAND is drawn with its p devices side by side
on VDD and its n stack below, the input of the top n device entering from
the left and the others from below. In ``ditlok_pfd`` the flip-flops and
drivers form the top row and the reset path runs below them from left to
right, with CLRB returning along the bottom. Net labels remain only on
ports and supplies. ``tests/netlists.test`` case netlists-10 found the
netlist of ``ditlok_pfd`` with both cells unchanged device for device.

5.1 Internal net names
    xschem 3.4.5 writes the name that it finds for a net into the lab
    attribute of its wires, but never reads that attribute back. The CLR
    wire of the first redrawn sheet carried only the attribute and was
    netlisted as net1. Every internal net now carries one net label
    (lab_wire) on its wire, which keeps the recorded node names.
