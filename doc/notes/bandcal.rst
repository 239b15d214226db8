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

4. Self-checking bench
----------------------

``model/ditlok_logic_tb.sv`` runs the search inside the model against
synthetic band tables in Icarus (bench ``logic``, ``benches/logic.tcl``).
It prints ``failures`` and, from the reset test, ``x_outputs``, the output
bits that are unknown after EN has been low for two REF edges. The cases
are listed below.

==============================================  =====================================
Case                                            Check
==============================================  =====================================
reset, EN low from power-up                     CAL 1, RSTB 0, DONE 0, BAND 1000,
                                                count off, no unknown bit
64 MHz in each of the 16 bands, 8 start phases  that band, DONE 24 REF cycles after
                                                EN, CAL 0, RSTB 1, outputs held
band above 64 MHz at 65 MHz, 16 start phases    result keeps the count promise
                                                (below 66 MHz, next band above 64)
EN dropped after 11 REF cycles, raised again    reset state at once and while low,
                                                then a full search to the band
every band above 64 MHz                         code 0 with DONE
every band below 64 MHz                         code 15 with DONE
0.5 us REF gap in the first count window        band 7 instead of 8, with DONE
EN high from power-up                           every output unknown, reset state
                                                after one drop of EN, then band 8
==============================================  =====================================

The doubtful case ended in band 8 at 8 of the 16 start phases and in band
9 at the other 8, and both keep the promise. The run of 2026-12-24
(``signoff sim signoff/ditlok.toml logic``) made 796 checks with no failure
and no unknown output.

The last three cases describe behaviour that the RTL keeps and that the
datasheet states as conditions of use (section 7 of ``doc/datasheet.rst``).
EN is the search's only reset, so EN must be low while the supply comes up
and for at least two REF cycles before it rises. The count window is timed
by REF, so REF must run without a gap through the search. The search has no
out-of-range flag, so a final code of 0 or 15 means that 64 MHz may lie
outside the bands. An RTL flag would change the d_cosim interface and the
top level, so it was left out.

The planted fault ``tests/faults/bandcal_count_target.patch`` sets the
target to 31 edges. The bench then ends one band low at some start phases
and reported 129 failures in a run of 2026-12-24.

5. Stock flow
-------------

The search goes through the stock OpenROAD flow on sky130hd (bench
``flow``, ``flow/flow.tcl``), which is described in ``doc/notes/flow.rst``.
