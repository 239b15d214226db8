Lock bench
==========

1. Edge time resolution
-----------------------

The first lock run printed ``offset_ns = 0.0000`` at typical. The edge
times that ngspice's ``meas`` returns carry six significant digits, so near
16 us an edge is known to 10 ps, and ``echo`` printed no more. The deck now
writes each edge with ``print`` under ``numdgt = 10`` (records read
``kind = time``), but the 10 ps step of ``meas`` remains. Offsets and lock
errors are therefore read in steps of 10 ps, which is 2.5% of the 0.4 ns
offset limit and 1% of the 1 ns lock tolerance. The typical run now reads
0.03 ns.

2. Band code lost to a redirect
-------------------------------

``let code = (v(band3)[last] > vth) * 8`` failed with "ambiguous output
redirect", because ngspice's control language reads ``>`` as a redirect.
The comparison is written with ``gt``.

3. Run time
-----------

A 16.23 us run of the whole PLL takes about 18 minutes at typical with the
default sparse solver (204,000 time points, about 5 ms each for some 420
transistors). KLU is about a quarter faster on a 0.73 us run of the same
deck and is set in the lock deck alone, because it breaks ``.noise``.
Restoring XSPICE's lowered ``trtol`` (``set xtrtol=7``) saved only 7% and
was not kept.
