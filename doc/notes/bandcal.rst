Band search
===========

1. Count read one cycle late
----------------------------

The first version of the search opened and closed its count window on rising
REF edges and read the count on the next rising edge, because the VCO-domain
counter sees the window through a two-flop synchroniser. That cycle of
latency comes on top of every trial, so four trials took 27 REF cycles and
missed the 24-cycle (3.0 us) calibration budget.

The window is now registered on falling REF edges. The counter stops at most
two VCO periods after the falling edge, and the rising edge half a cycle
later reads a result that no longer moves. Only the single-bit flag
"count above 32" crosses back into the REF domain, so a binary count in
mid-carry is never sampled. Calibration now ends 24 REF cycles after EN
rises at the latest (an Icarus run of the search with a linear VCO model
released 2.89 us after EN).

The price is the settle time between trials, which is half a REF cycle
(62.5 ns) plus the synchroniser instead of a full cycle. The held nodes do
not move between trials, so only the VCO's bias has to settle after a band
change.

2. Outputs stuck low in d_cosim
-------------------------------

In the first ngspice run of the search through d_cosim, only one output
ever rose. The Verilator shim of ngspice maps the first node of each
d_cosim port list to the most significant bit of the module's vector, and
the wrapper had assumed the least significant. The wrapper now takes REF as
``in[2]`` and CAL as ``out[7]``, with the node lists written MSB first, and
a short deck with a stand-in VCO clock saw every output move and the search
end after 2.9 us.

3. Settle time between trials
-----------------------------

Each trial after the first opens its count window on the falling REF edge
that follows the band change, so the VCO has 62.5 ns, plus the counter's
two-flop synchroniser (two VCO periods), to reach its new frequency. The
first trial settles for two REF cycles, because the held nodes start there.

The vcostep bench switches the VCO from code 7 to code 8, the largest leg
change, with VCTRL held at 0.8 V, and times every period that follows. The
period stays within 0.2% of its final value from the times below (schematic,
``signoff sim signoff/ditlok.toml vcostep --corner NAME``, 2026-12-24).

==============  ==================  ====================
Corner          Settled after (ns)  Final frequency (MHz)
==============  ==================  ====================
tt_1v80_27      31.6                64.29
ss_1v62_m40     31.6                58.72
ff_1v98_125     38.8                62.35
==============  ==================  ====================

A residual of 0.2% over the first periods of a 500 ns window moves the count
by far less than one edge, so the half cycle is kept.
