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

Ip R1 is read at the lock voltage after the transient. ``meas/lock.tcl``
runs ``benches/lock_probe.sp`` in the run's folder, behind the header that
sign-off wrote for the run (the corner's models, temperature, supply and
cells), with ``vlock`` set to VCTRL at lock. In that deck two pumps, one held
up and one held down, each drive a copy of R1 (``r1_l``, the length of R1 in
``ditlok_lf``, which a test compares with the schematic) whose far end a
bench source holds at ``vlock`` through 100 Ohm, and an operating point
gives both drops. A failed probe run fails the lock bench.

The probe first sat in the transient itself, with a third pump whose dump
buffer held the copies' far end at VCTRL. On the extracted core the three
extra pumps took more than half of the run time (4 min 23 s against
1 min 40 s for the first 1.73 us at typical), and the follower loaded VCTRL
with 0.26 pF, about 6% of C2. The operating point gives the same drops
within 0.1 mV (schematic run at typical, VCTRL low 0.5996 V and high
1.0305 V either way) and loads nothing in the loop.

3. Results at typical
---------------------

The figures below come from two schematic runs of ``signoff sim
signoff/ditlok.toml lock --corner tt_1v80_27`` on 2026-12-24, the first
with the deck before the follower and the difference measurements, and the
second with the follower in the transient. Both ran on the circuit before
the filter and the dump buffer were changed.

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

7. Relock and reference gap
---------------------------

Two decks outside CI reuse the lock bench's stimulus, loads and edge
record. Neither has the Ip R1 probe, so VCTRL carries no follower.
``benches/relock.sp`` locks, takes EN low at 8.23 us for 1 us and runs for
16 us after EN rises again. Its second EN and release are recorded as
``enable`` and ``release``, so ``meas/relock.tcl`` judges the second lock
with the lock bench's measurements, and the first lock up to EN falling.
``benches/relock_gap.sp`` gates REF low through a kit AND gate from 8.23 us
for ``tgap`` (2 us, and 5 us with ``--at tgap=5u``) and runs for 16 us
after REF returns. ``meas/relock_gap.tcl`` prints the largest VCTRL
excursion from its mean over the 16 cycles before the gap, the divider's
unwrapped phase lag at the first REF edge after the gap and its worst, the
whole cycles slipped, and the lock time counted from the end of the gap
with the 1 ns criterion. Both targets run with ``benches/relock.toml``,
which includes ``signoff/ditlok.toml``.

The figures below come from the three runs that ``make relock
CORNER=ss_1v62_m40`` and ``make relock CORNER=ff_1v98_125`` make
(``signoff sim benches/relock.toml relock``, ``refgap`` and ``refgap --at
tgap=5u``), run on 2026-12-24 with every block simulated from its
schematic. Note that these runs came before the filter (then R1 36 kOhm and
C2 at C1/10) and the dump buffer were changed and before the core was
drawn. They have not been repeated on the present circuit. One corner
takes about 40 minutes, with the relock and the 2 us gap side by side.

=====================  =============  =============  ==================
Relock after EN        ss_1v62_m40    ff_1v98_125    Limit
=====================  =============  =============  ==================
t_lock_first_us        4.0302         6.9051         14
t_lock_us (second)     4.0302         6.9051         14
fout_mhz (second)      64.00016       64.00016       63.936 to 64.064
band_first, band       10, 10         9, 9
offset_ns              0.0545         0.0311         0.4
first_pulse_ns         3.938          15.668         25
ripple_mv              0.197          0.165          12
=====================  =============  =============  ==================

The second lock meets the output frequency and lock time limits at both
corners. With EN low the search holds VCTRL at VCAL and the divider in
reset, and EN rises 95 ns after a REF edge as it did the first time, so the
second calibration repeats the first and chooses the same band.

The relock was repeated on the present circuit, with the drawn VCO and
pump simulated from their extracted netlists (``signoff sim
benches/relock.toml relock --corner NAME``, the first half of ``make
relock``, 2026-12-24). Its figures are listed below. The reference gaps
were not repeated.

=====================  =============  =============  ==================
Relock, extracted      ss_1v62_m40    ff_1v98_125    Limit
=====================  =============  =============  ==================
t_lock_first_us        6.7802         6.5301         14
t_lock_us (second)     6.7802         6.4051         14
fout_mhz (second)      64.00113       64.00016       63.936 to 64.064
band_first, band       11, 11         8, 8
offset_ns              0.0608         0.1041         0.4
first_pulse_ns         11.921         1.773          25
ripple_mv              0.553          0.308          12
=====================  =============  =============  ==================

The reference gap figures are listed below.

=====================  =============  =============  =============  =============
Reference gap          ss_1v62_m40    ff_1v98_125    ss_1v62_m40    ff_1v98_125
=====================  =============  =============  =============  =============
gap_us                 2              2              5              5
vctrl_before_v         0.798          0.788          0.798          0.788
vctrl_gap_min_v        0.461          0.418          0.197          0.144
vctrl_gap_max_v        0.854          0.858          0.851          0.854
phase_first_ns         538.5          713.7          1638.4         2693.7
phase_worst_ns         610.1          867.1          2475.4         3232.9
slipped_cycles         4              6              19             25
t_relock_us            6.41           7.91           11.91          11.66
fout_mhz after         63.99984       63.99984       64.00016       64.01242
=====================  =============  =============  =============  =============

While REF is missing, divider edges keep setting the PFD's DN flip-flop and
no REF edge clears it, so DN stays high for the whole gap. VCTRL drops by
about Ip R1 within 0.5 us and then falls at about 0.1 V/us, and the
oscillator slows (13 divider edges in the 16 periods of the 2 us gap at
ss_1v62_m40, 31 in the 40 periods of the 5 us gap). A 2 us gap takes VCTRL
to 0.42 to 0.46 V, at the bottom of the 0.45 V to 1.15 V range that the
window rows hold at lock, and a 5 us gap takes it to 0.14 to 0.20 V. When
REF returns the divider lags by several periods, so the PFD gives UP for
most of each cycle until the oscillator is fast enough to turn the phase,
and VCTRL overshoots to about 0.85 V. The loop locks again in every run.
The slipped cycles only move the divider's count against REF, and the
output returns to 64 MHz. The specification sets no limit on the recovery
from a reference gap.

After the 5 us gap at ff_1v98_125 the phase error is inside 1 ns 11.66 us
after REF returns but still rings by 0.5 ns, so the last 16 cycles read
64.01242 MHz and an offset of 0.19 ns. Both are inside the lock bench's
limits, and a longer run would be needed to see the loop settle fully.

The three runs of ``make relock`` were repeated at ss_1v62_m40 and
ff_1v98_125 on the present circuit, with the drawn VCO and pump simulated
from their extracted netlists (2026-12-24). The second lock matched the
table above (6.78 and 6.41 us). The reference gap figures are listed below.

=====================  =============  =============  =============  =============
Reference gap, extr.   ss_1v62_m40    ff_1v98_125    ss_1v62_m40    ff_1v98_125
=====================  =============  =============  =============  =============
gap_us                 2              2              5              5
vctrl_before_v         0.806          0.816          0.806          0.816
vctrl_gap_min_v        0.430          0.424          0.167          0.143
vctrl_gap_max_v        0.873          0.873          0.871          0.874
phase_first_ns         528.3          744.0          1524.8         3053.6
phase_worst_ns         613.2          841.8          2241.5         3596.0
slipped_cycles         4              6              17             28
t_relock_us            8.78           5.53           13.78          10.03
fout_mhz after         64.00145       64.00016       64.02210       63.99919
offset_ns after        0.033          0.104          0.509          0.093
=====================  =============  =============  =============  =============

The loop locked again in every run. After the 5 us gap at ss_1v62_m40 the
phase error is inside 1 ns 13.78 us after REF returns, which leaves only
about 2 us of the run, so the last 16 cycles still ring: they read
64.02210 MHz and an offset of 0.509 ns. That offset is above the 0.4 ns
that the lock bench holds at its first lock. The specification sets no
limit on the recovery from a reference gap, and a longer run would be
needed to see the loop settle fully.
