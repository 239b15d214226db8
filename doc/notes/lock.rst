Lock bench
==========

1. Design
---------

The lock bench (``benches/lock.sp``) enables the whole PLL at 230 ns, 95 ns
after a REF edge, and runs for 16 us from there. REF and EN come from kit
buffers on the bench supply, and the PLL has its own supply for the power
figure. The deck writes an edge record, ``edges.txt``, and VCTRL over the
last 20 reference cycles, ``vctrl.dat``. ``meas/lock.tcl`` reads both and
prints the figures. The kinds in the edge record are listed below. Times
are in seconds.

==============  ======================================================
Kind            Content
==============  ======================================================
stop            end of the run
enable          EN rising
release         RSTB rising, the end of calibration
ref, div        every rising edge of REF (at the PFD) and of the divider
clk             every CLK64 edge of the last 16 reference cycles
window_ref      the 16 REF edges at which the offsets are taken
offset          divider edge minus REF edge, one for each window_ref
up_rise         first UP rising edge after release, likewise dn_rise
up_width        width of that UP pulse, likewise dn_width
==============  ======================================================

2. Measurement
--------------

A REF edge is judged when it lies after EN and at least half a period
before the stop, because the divider edge of a later one may fall after the
stop. The lock time is counted to the last judged REF edge whose nearest
divider edge is more than 1 ns away, or more than half a period away.

Every figure of the locked loop is taken over the same last 16 reference
periods before the stop. ``fout_mhz`` uses the CLK64 edges in that window.
``ripple_mv`` and ``vctrl_lock_v`` use VCTRL in that window, cut by the
script from the longer record with levels interpolated at both ends.
``offset_ns`` is the mean absolute offset at the last 16 judged REF edges,
and the script checks that the deck took the offsets at exactly those edges.

Ip R1 is read from two spare pumps, one held up and one held down, each
driving a copy of R1 (``r1_l``, the length of R1 in ``ditlok_lf``, which a
test compares with the schematic). The far end of both copies is held at
VCTRL by a third pump with both switches off, whose output is tied to
VCTRL and whose dump buffer drives the copies (``vfollow``). Its up and down
currents cancel on that node. The follower loads VCTRL with the
capacitance and leakage listed below, from an AC and an operating-point
run of one such pump at 0.8 V. Note that 0.26 pF is about 6% of C2.

===========  ==================  ================  ===============
Corner       C at 10 kHz (pF)    C at 10 MHz (pF)  Leakage (pA)
===========  ==================  ================  ===============
tt_1v80_27   0.258               0.413             0.2
ss_1v62_m40  0.273               0.439             0.02
ff_1v98_125  0.249               0.414             6
===========  ==================  ================  ===============

3. Results at typical
---------------------

The figures below come from two schematic runs of ``signoff sim
signoff/ditlok.toml lock --corner tt_1v80_27`` on 2026-12-24, the first
with the deck before the follower and the difference measurements, and the
second with the deck as it stands (``make lock``).

=================  ==========  =========
Figure             Before      Now
=================  ==========  =========
fout_mhz           64.00016    63.99984
t_lock_us          4.0301      4.0301
band               8           8
vctrl_lock_v       0.7967      0.7967
vctrl_low_v        0.6168      0.6168
vctrl_high_v       0.9766      0.9766
ripple_mv          0.139       0.128
offset_ns          0.0300      0.0326
first_pulse_ns     6.397       6.426
power_mw           0.2015      0.2015
=================  ==========  =========

The output frequency moved by one step of its resolution. It is counted
over about 2 us of CLK64 edges whose times are known to 10 ps, which is
5 ppm or 0.32 kHz. The offset is now resolved to 0.1 ps, where it was an
average of 10 ps steps before. The ripple window of the new script gives
0.139 mV on the earlier record too, so the lower ripple comes from the
follower's 0.26 pF, which adds to C2. The first pulse is 29 ps wider, which
is more than the 1 ps that edge times carry near 3 us. The follower is the
only change to the circuit, so that shift is put down to it as well.

4. Edge time resolution
-----------------------

The first lock run printed ``offset_ns = 0.0000`` at typical. The edge
times that ngspice's ``meas`` returns carry six significant digits, so near
16 us an edge is known to 10 ps. The deck writes each record with ``print``
under ``numdgt = 10``, but that does not restore the lost digits. The
offsets and the first pulse width are therefore measured as differences
(``meas tran ... trig ... targ ...``), whose own six digits resolve
0.1 ps. Each offset runs from a REF edge to the first divider edge after
half a period before it. Lock errors are still read from edge times in
steps of 10 ps, which is 1% of the 1 ns lock tolerance.

5. Band code lost to a redirect
-------------------------------

``let code = (v(band3)[last] > vth) * 8`` failed with "ambiguous output
redirect", because ngspice's control language reads ``>`` as a redirect.
The comparison is written with ``gt``, and "less or equal" with ``le``.

6. Run time
-----------

A 16.23 us run of the whole PLL takes about 18 minutes at typical with the
default sparse solver (204,000 time points, about 5 ms each for some 420
transistors). KLU is about a quarter faster on a 0.73 us run of the same
deck and is set in the lock deck alone, because it breaks ``.noise``.
Restoring XSPICE's lowered ``trtol`` (``set xtrtol=7``) saved only 7% and
was not kept.
