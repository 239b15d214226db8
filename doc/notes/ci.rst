CI wall time
============

CI aims at 30 minutes on 8 cores. The CI run of the landing with the model,
logic and flow benches and the C1 and count-target faults took 3669 s, against
1706 s before them.

1. Load
-------

The table below lists the long runs of one CI run with the time that one run
takes. The lock and pm times are from the run folders of the clean-clone CI
run on commit 9a4685c (lock 16.9 to 17.3 minutes, pm 6.4 to 6.6 minutes, bands
6.0 to 6.4 minutes), the bands time alone from ``signoff sim
signoff/ditlok_vco.toml bands --corner tt_1v80_27`` (7.5 minutes), the model
bench's from ``make model-compare`` (the lock 15.4 minutes, its block decks
8.2 minutes beside it), and the pump's sample from ``signoff sim
signoff/ditlok_cp.toml cp --corner tt_1v80_27 --samples 30`` (61 s on 8
cores, 377 s of processor time). All were run on 2026-12-24.

=============================================  ===========  ===========  ============
Run                                            One run      Runs in CI   Core-minutes
=============================================  ===========  ===========  ============
lock, 16.2 us on the extracted core            17 min       4            68
model bench (12 us lock beside its blocks)     15 + 8 min   1            23
pm (lfz, cp and bands decks)                   6.5 min      4 + 4        52
bands                                          7 min        4 + 3        49
pump mismatch sample (cp)                      12.6 s       93 + 93      39
flow                                           1.5 min x 2  1            3
cpbuf, lf, jitter, logic and fault set-up      \-           \-           about 4
=============================================  ===========  ===========  ============

The second count of pm is the C1 fault, which reruns phase_margin at every
corner after the clean runs. The second counts of bands and cp are the drawn
blocks' configurations (``signoff/ditlok_vco.toml``, ``signoff/ditlok_cp.toml``).
The sum, about 238 core-minutes, needs 30 minutes of 8 cores that are busy
from the first second to the last, before the build and ``make test`` (under
a minute in that run). The 30-minute aim can therefore not be met by
scheduling alone.

The bands bench now sweeps every code over nine VCTRL levels in one
transient of 12.26 us (``doc/notes/vco.rst``, section 1.1), in place of 48
runs of 400 ns at three levels. ``signoff sim signoff/ditlok_vco.toml bands
--corner tt_1v80_27``, extraction included, took 437.6 s of user time with
the deck of 28a3a38 and 322.3 s with the new one (both on 2026-12-25, the
each beside one other simulation on the 8 cores). At ss_1v62_m40 and
ff_1v98_125 the new deck took 319.6 and 310.0 s. The pm and model benches
run the same deck, so each of their runs saves about as much. On the
regulated VCO the deck settles longer and costs more than the old one
(section 6).

2. Scheduling
-------------

signoff hands out a configuration's runs in the order of its rows. In
``signoff/ditlok.toml`` the model bench's row (model_agree) comes after the
four lock runs, 93 pump samples, four cpbuf, four pm and four bands runs.
With six workers for the whole PLL, as before, the model bench can start only
when one of the lock runs ends, about 20 to 25 minutes into the run by the
times above, and its 15-minute lock then sets the end of the clean runs, with
the C1 fault's pm runs after it. No log of that CI run was kept, so this
order is read from signoff's row order and the run times, not observed.

``.ci/run`` now gives the whole PLL two workers a core, so that every run of
it is started within the first minutes and the kernel shares the cores. The
two drawn blocks' configurations run at niceness 10, on two and three
workers, and take up the cores that the whole PLL leaves. Two or three runs
share each core, so the long benches have longer time-outs in
``signoff/ditlok.toml`` (lock 90 minutes, model, pm and bands 60).

3. Measures tried and not taken
-------------------------------

A larger time step was tried on the two benches that carry most of the load.

* Lock bench with a 0.2 ns step limit in place of 0.1 ns, at the four CI
  corners, four runs at once: 14.0 to 15.1 minutes against about 17. The
  lock time at tt_1v80_27 moved from 6.28 to 7.16 us and the band chosen at
  ss_1v62_125_rl from 8 to 9, so the acquisition is not settled at that step
  and the lock bench keeps 0.1 ns.
* Bands bench with a 200 ps step limit in place of 100 ps, at tt_1v80_27:
  4.7 against 8.5 minutes, four runs at once. Every band read 0.01 to 0.20 %
  lower, the least Kvco 0.5 % lower and the least band step 1 % lower. With
  a 50 ps limit the first four codes at VCTRL 0.8 V read 0.02 to 0.035 %
  higher than with 100 ps. The bench keeps 100 ps, because the saving
  (about 53 core-minutes) still leaves CI above 30 minutes and every band,
  pm and model figure would move.
* Bands bench counting over 200 ns in place of 400 ns where the code below
  ran above 45 MHz: the bands read up to 0.32 % higher, because the period
  still drifts after the first cycles, so the 400 ns window stays. The
  drift was the bench's own start-up (``doc/notes/vco.rst``, section 3.10),
  which the present bench waits out.
* Moving a quarter of C1 onto VCTRL leaves hold_settle far inside its limit
  (0.08 mV at ss_1v62_m40), so the C1 fault cannot be caught by the short lf
  bench in place of pm.

4. Runs
-------

The clean-clone CI run on commit 157574e, with the scheduling above, took
2446 s. The whole PLL and the pump signed off (SIGNOFF PASS), and the VCO's
configuration failed, because two of its three bands runs at niceness 10
had not finished after the default 30 minutes. The model bench started 6
minutes into the run and ended after 29, the lock runs ended after 30 to 32
minutes, and the faults then took 491 s, most of it the C1 fault's pm runs.
The bands bench of ``signoff/ditlok_vco.toml`` now has a 60-minute time-out.

The clean-clone CI run on commit 19f1979, with that time-out, exited 0 in
2684 s, with SIGNOFF PASS on all three configurations, 133 tests passed and
the four planted faults caught. The model bench started 7.3 minutes into the
run and ended after 33.4, the lock runs ended after 34.0 to 36.4 minutes,
and the faults took 502 s. The VCO's bands runs now end instead of timing
out, and the run took 238 s longer than the one before.

The clean-clone CI run on commit dc7684e, with longer time-outs for the long
benches of ``signoff/ditlok.toml`` and nothing else changed in what runs,
exited 0 in 2436 s, again with SIGNOFF PASS on all three configurations.
The model bench started 6.2 minutes into the run and ended after 30.2, the
lock runs ended after 29.9 to 32.5 minutes, and the faults took 488 s.

5. Open
-------

CI stays above its 30-minute aim, and the item is listed in
``signoff/pending`` as ci-time. The three measures recorded above (the
scheduling, a 200 ps bands step and a 0.2 ns lock step) either were taken
and left CI at 2436 to 2684 s or would move the signed-off figures. Running
pm's three bands sweeps side by side would shorten the faults' part by
about 5 minutes and was not tried. A shorter CI needs fewer runs, which the
locked rows set (the pump's samples and the bands runs are judged in two
configurations each), or an order of the rows in which the model bench
comes before the pump's samples.


6. Core time
------------

``.ci/run`` now prints the user and system time of everything that it ran.
The clean-clone CI run of commit 50bfbaf (regulated VCO, the C1 fault on
the lfz bench, the pump's configuration on cpbuf, the band sweep in one
transient) exited 0 in 2985 s on 8 cores with SIGNOFF PASS on all three
configurations, and printed 383.6 minutes of user time and 2.2 of system
time, 385.9 core-minutes against the budget of 180.

signoff reports no processor time per run, so the split below is taken
from runs of one bench at one corner made while the design was worked on,
each beside a few other simulations, and is an estimate. The counts are
those of that CI run.

==============================================  ==============  ===========  ============
Run                                             One run         Runs in CI   Core-minutes
==============================================  ==============  ===========  ============
lock, 16.2 us on the extracted core             about 18 min    4            about 72
bands, 22.4 us on the extracted VCO (KLU)       10.6 min        4 + 3        about 74
pm (lfz, cp and the bands deck)                 about 12 min    4            about 48
model bench (lock beside its block decks)       about 30 min    1            about 30
pump mismatch sample (cp)                       12.6 s          93           about 20
push, 2.9 us on the extracted VCO               about 4 min     4            about 16
regstart, jitter, reg, vi, lf, lfz, cpbuf       under 2 min     28           about 20
flow, logic, build and tests                    \-              \-           about 6
==============================================  ==============  ===========  ============

The estimates add up to about 290 core-minutes, so about a quarter of the
printed time is not accounted for by them. Runs that share the cores two or
three to one each take more processor time than alone, which may explain
part of it. No run measured the split directly.

The bands bench took 437.6 s of user time at tt_1v80_27 as 48 separate runs
of 400 ns on the earlier VCO (``signoff sim signoff/ditlok_vco.toml bands``),
322.3 s as one transient of 12.26 us with 30 ns of settling, and 634 s as
one transient of 22.4 us with the 100 and 150 ns of settling that the
regulated ring needs (``doc/notes/vco.rst``, section 3.15), with KLU, against
766 s with the default solver. The sweep over the whole window therefore
costs about 1.45 times the old one, not less. The three bands decks of each
corner (the bands bench, pm and, at typical, the model bench) and the four
lock runs now make up most of the load.

CI's core time is listed in ``signoff/pending`` as ci-time. Measures not yet
tried are a regulator with a faster recovery from load steps, which would
let the band sweep settle for about 30 ns again, and fewer duplicate band
sweeps, which needs pm and the model bench to reuse one sweep per corner.


7. A machine of two cores
-------------------------

The CI run of 4490fb8 on a machine of two cores failed (exit 1 after
5478 s, 472.7 core-minutes). Nine signoff workers shared the two cores
(four for the whole PLL, three and two at niceness 10 for the drawn
blocks), so the lock run at tt_1v80_27 had not finished after its 90
minutes, and pm, bands and the model bench at that corner and the VCO's
bands runs ran past their 60 minutes. Every figure of those runs was then
missing. Cause: the core time, about 2.6 times the budget, and the
scheduling, which starved the niced runs on two cores.

The measures below were each taken from one bench at one corner, run with
``signoff sim`` or as ngspice on a copy of a run folder, on 2026-12-25 on
this machine with at most eight simulations at once. Processor times grow
with the machine's load (the nine-level bands deck took 1398 s beside
eight other runs and 505 s with a 200 ps step beside three), so each
comparison below was run under the same load.

=======================================  ==============================  ===========================
Measure                                  Figures moved (tt_1v80_27)      Processor time of one run
=======================================  ==============================  ===========================
ss_1v62_125_rl judged by its two pm      none at the three corners; pm   a lock, a bands, a push and
rows in ``signoff/ditlok_pm_rl.toml``    at the crossing 56.08 deg and   the short benches less
instead of a corner of every row         116.4 mV (56.1 and 116.7)
bands bench at 0.45, 0.8 and 1.15 V      overlap 18.12 against 18.12     203 s, against 1398 s for
(150 ns settling), 150 ps step           counts; band steps 2.33 to      the nine-level sweep at
                                         2.72 against 2.36 to 2.70 MHz   100 ps beside more runs
nine-level sweep of pm and model at      at ff_1v98_125 0.04 % lower on  400 s against 548
150 ps                                   average, 0.19 % at most
lock bench: ``set xtrtol = 7``           t_lock 7.53 against 7.66 us,    789 s against 1077
                                         same band, ripple 0.37 against
                                         0.34 mV
push bench: KLU, 100 ps step             pushing 0.18 against 0.16       126 s against 457
                                         MHz/V
regstart bench: KLU                      none                            87 s against 129
=======================================  ==============================  ===========================

The bands bench then took 150 ps too. At 200 ps the nine-level
sweep of pm read code 12 at 0.8 V 2 % low at ff_1v98_125, between smooth
neighbours, and printed a band step of 3.8 MHz and a window margin of 85.7
against 107.5 mV; 150 ps and 100 ps read that point smoothly.

Tried and not taken: ngspice's device bypass (``bypass=1``) on the lock
bench, which left 2.4 mV of VCTRL ripple against 0.34 and fout 0.003 %
low, and on the push bench, which doubled the pushing figure; a 0.2 ns step
on the lock bench with trtol 7 and bypass, which did not lock within the
run (fout 62.49 MHz); a 400 ps step on the push bench, which read every
frequency 0.6 % low.

``.ci/run`` now gives the whole PLL one worker a core and every other
configuration one worker, all at the same priority.

The clean-clone CI run of 8b5b00e, with these measures, ran on two cores
(``taskset -c 0,1``, so ``nproc`` gave 2, an empty HOME and ``../shared``
beside the clone) and exited 0 after 86.8 minutes. All four
configurations signed off (SIGNOFF PASS), 179 tests passed and the four
planted faults were caught. ``.ci/run`` printed 170.6 minutes of user time
and 1.2 of system time, 171.8 core-minutes against the budget of 180, so
ci-time left ``signoff/pending``. The margin is 8 core-minutes, about one
lock run's half. The 30-minute aim on 8 cores was not measured with these
changes.

Figures that moved in that run against the run of 50bfbaf, extracted core:
t_lock 7.53, 8.28 and 4.78 us at tt_1v80_27, ss_1v62_m40 and ff_1v98_125
(7.66, 8.16, 4.78), model_agree 4.98 % (model 7.905 us against 7.530),
offset 0.10, 0.03 and 0.13 ns (0.08, 0.07, 0.11), first pulse 1.9, 2.6 and
13.9 ns (2.0, 2.5, 14.1), ripple 0.41, 0.45 and 0.28 mV (0.34, 0.60, 0.29),
window margin 84.8, 61.0 and 107.3 mV (86.3, 60.8, 107.5), pushing 0.20,
0.61 and 0.24 MHz/V (0.16, 0.61, 0.23). The lock band, the phase margins
(58.09, 58.3, 56.6 deg) and the overlap (18.12, 14.93, 19.35 counts) are
within 0.1 of their earlier values. At ss_1v62_125_rl pm printed 56.11 deg
and 117.1 mV.
