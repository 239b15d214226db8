Lock bench
==========

1. Offset read as zero
----------------------

The first lock run printed ``offset_ns = 0.0000`` at typical. The deck
wrote its edge times with ``echo``, which keeps six significant digits, so
an edge near 16 us was rounded to 10 ps and every sub-10 ps offset vanished.
The deck now writes each edge with ``print`` under ``numdgt = 10``, and the
records read ``kind = time``.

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
