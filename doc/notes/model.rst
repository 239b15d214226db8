Model
=====

``model/ditlok_model.sv`` is an event-driven real-number model of the
whole PLL, run in Icarus. The band search inside it is
``rtl/ditlok_bandcal.sv`` itself, so the model calibrates exactly as the
transistor run does. It follows the event-driven method of "VCO Overload
and Frequency Excursions: A non-linear Phenomenon in 2nd order Mixed Signal
PLLs" (section 3), carried to the third-order filter.

1. Equations
------------

C2 holds VCTRL (v2), and R1 in series with C1 (v1) hangs from it. Between
two events the pump current I is constant, so with Ct = C1 + C2:

* the mean voltage (C1 v1 + C2 v2) / Ct grows by I t / Ct,
* the difference d = v2 - v1 relaxes towards d∞ = I R1 C1 / Ct with
  τ = R1 C1 C2 / Ct,
* v2 = mean + d C1 / Ct and v1 = mean - d C2 / Ct.

The VCO's frequency is piecewise linear in v2 on each band's table, so the
phase over an interval is the closed integral of f(v2(t)), which contains
the linear, quadratic and exponential terms of v2(t). The time of the next
divider edge (eight VCO cycles after the last) is found by bisection on
that integral, which rises monotonically. The events are REF edges, divider
edges and the PFD's reset, which ends both pulses ``reset_delay`` after the
later of the two edges. The slope at the start of an interval is used up to
its end, so an interval that crosses a table point carries a small error.

The search runs in simulated time with VCTRL held at VCAL, and each band
runs at its own table frequency. A band change takes effect from the next
half cycle. After DONE the loop is released ``release_delay`` after the REF
edge that ended the search, v1 and v2 start at VCAL, the divider's first
edge is the eighth VCO edge after release, and the first comparison is the
next REF edge, as in the circuit.

2. Parameters
-------------

The model bench (``benches/model.tcl``, bench ``model``) runs the block
decks at the bench's corner through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, and passes their results to the model in a parameter
file. Its parameters are listed below.

=================  ===============================================  ===================
Parameter          Source                                           Deck
=================  ===============================================  ===================
R1, C1, C2         fit to the filter's impedance                    ``lfz.sp``
Iup, Idn (VCTRL)   up and down current, 0.45 to 1.15 V in 10 mV     ``cp.sp``
f (code, VCTRL)    every code at nine VCTRL levels, 0.45 to 1.15 V  ``bands.sp``
start_delay        first CLK edge after EN                          ``bands.sp``
reset_delay        PFD reset pulse                                  ``pfd.sp``
release_delay      REF edge to RSTB at the PFD and divider          ``lock.sp``
=================  ===============================================  ===================

The transistor lock (``lock.sp``, 12 us from EN) runs beside the block
decks. The model then runs with the transistors' REF and EN times and is
forced onto the band that the transistors chose, because a band between 64
and 66 MHz counts 32 or 33 edges by the VCO's start phase. The model's own
search still runs, and its choice is printed as ``band_model_search`` and
``band_match``. Both lock times are judged by the same measurement
(``lock_time`` in ``meas/ditlok_meas.tcl``). A failed block run, a missing
parameter or a band that does not rise with VCTRL fails the bench. The run
stops as an overload when VCTRL leaves the pump's swept range by more than
0.3 V.

3. Agreement at typical
-----------------------

The figures below are printed by ``make model-compare`` (bench ``model`` at
tt_1v80_27, transistor lock with the extracted core), with the earlier VCO
on VDD, and were not made again. With the regulated VCO the model bench of
the CI run of 50bfbaf gave 8.030 us for the model against 7.655 us for the
transistors, 4.9% apart; its other figures were not recorded.

====================================  ===========  ==========================
Figure                                Model        Transistors (extracted)
====================================  ===========  ==========================
Band (own search)                     8            8
Lock time from EN (us)                6.280        6.280
Lock-time difference                  0.00%        (15% at most)
VCTRL at lock (V)                     0.808        0.809 (lock bench)
Output over the last 16 cycles (MHz)  64.0014      64.0002 (lock bench)
Overload margin (mV)                  125.7
====================================  ===========  ==========================

The parameters read at that corner were R1 43.22 kOhm, C1 45.04 pF,
C2 3.822 pF, Iup and Idn 5.00 uA at 0.8 V, PFD reset 0.564 ns, release
0.435 ns after the REF edge and the VCO's first edge 7.87 ns after EN.

The lock time is read on REF edges, so both figures move in steps of
125 ns, and both runs last exceeded 1 ns of phase error at the same REF
edge. The phase error at each REF edge after release is listed below for
a closer comparison (same runs, positive when the divider lags).

==========  ================  ==========
Time (us)   Transistors (ns)  Model (ns)
==========  ================  ==========
3.260       0.89              -0.91
3.510       3.75              1.65
4.010       5.63              4.19
4.510       4.89              4.15
5.010       3.58              3.26
5.510       2.43              2.34
6.010       1.60              1.61
6.510       1.06              1.09
7.010       0.72              0.72
8.010       0.37              0.32
==========  ================  ==========

The first comparison differs by 1.8 ns, so the model's divider starts
slightly ahead. The model holds the VCO at its table frequency from its
first edge and steps between bands at once, while the transistor VCO
settles over 32 to 39 ns after a band change (``doc/notes/bandcal.rst``,
section 3), which moves the phase at release. From 5 us on the two agree
within 0.1 ns, so the filter and pump are carried closely. The last REF
edge with more than 2 ns of error is the same in both (5.41 us from EN),
and with more than 0.5 ns they differ by one REF cycle (7.16 against
7.28 us).

4. Long records
---------------

``make records`` runs the block decks and the model at every corner and
crossing (``benches/records.toml``, bench ``records``), and
``model/records.tcl`` gathers the results into ``doc/records/``. The
records contain every band's frequency, the lock range with the reference
swept from 5 to 11 MHz, and the overload margin with the loop forced onto
each band. These runs use the lock bench's timing and a release delay of
0.6 ns, because no transistor lock runs beside them.

5. Tests
--------

``tests/model.test`` checks the filter and phase closed forms against
known answers (a 50 fC step, the settled difference across R1, the
charge-weighted rest voltage, the phase at a fixed and at an interpolated
VCTRL, and the time of eight cycles and its inverse), and that a missing,
garbled or unknown parameter fails the model.
