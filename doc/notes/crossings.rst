Crossings
=========

1. Runs
-------

Each block's shortest bench ran once at the seven crossings of the corner
ranges, outside CI, through ``crossings/ditlok_crossings.toml``. That
configuration includes ``signoff/ditlok.toml``, which brings the three
corners of the limits file and ss_1v62_125_rl, and adds the other six
crossings. The command was run on 2026-12-24 on the schematic of every
block, with the pump and filter as repaired after the review of the first
circuit and the VCO with its 2 fF ring-node wire estimates:

    signoff sim crossings/ditlok_crossings.toml pfd div8 cp cpbuf lf bands \
      jitter cpq --samples 0 -j 3 --out build/crossings \
      --corner ss_1v98_m40,ss_1v62_125,ff_1v62_125,ff_1v98_m40,ss_1v62_m40_rl,ff_1v98_125_rh,ss_1v62_125_rl

Every block worked at every crossing, and every row that these benches
carry was met. The VCO's bands at the crossings were run again on its
extracted layout after its currents were set again (section 3 and
``doc/notes/vco.rst``).

2. Results
----------

The PFD and divider figures are listed below. The reset delay is the least
UP or DN pulse with aligned inputs. The divider's first edge is the number
of CLK edges to its first rising edge after release, and its ratio is
taken at 20 and 200 MHz.

==============  ===========  ==========  ==========  ===========  =========
Crossing        PFD reset    Divider     Ratio at    Ratio at     Divider
                delay (ns)   first edge  20 MHz      200 MHz      power (uW)
==============  ===========  ==========  ==========  ===========  =========
ss_1v98_m40     0.58         8           8.000       8.000        5.35
ss_1v62_125     0.86         8           8.000       8.000        3.80
ff_1v62_125     0.54         8           8.000       8.000        3.70
ff_1v98_m40     0.39         8           8.000       8.000        5.11
ss_1v62_m40_rl  0.88         8           8.000       8.000        3.47
ff_1v98_125_rh  0.42         8           8.000       8.000        5.79
ss_1v62_125_rl  0.86         8           8.000       8.000        3.80
==============  ===========  ==========  ==========  ===========  =========

The reset delay exceeds the 0.8 ns allotted at typical at the slow 1.62 V
crossings. A longer least pulse only adds equal up and down charge, so no
row moves, and no change was made.

The pump, dump buffer and filter figures are listed below. Mismatch is the
pump without mismatch samples. The dump offset is the worst of sourcing
and sinking over OUT from 0.45 to 1.15 V, and the edge charge is the larger
of the two sides in the cpq bench.

==============  ========  ===========  ==========  =========  ===========  ==========  =========
Crossing        Mismatch  Buffer PM    Buffer UGF  Dump       Edge charge  Hold        Hold
                (%)       (deg)        ends (MHz)  offset     (fC)         settle      leakage
                                                   (mV)                    (mV)        (nA)
==============  ========  ===========  ==========  =========  ===========  ==========  =========
ss_1v98_m40     0.033     75.1         8.85        33.7       0.56         0.0006      0.0011
ss_1v62_125     0.071     75.3         10.30       29.7       0.74         0.0043      0.184
ff_1v62_125     0.133     72.2         13.20       28.0       0.60         0.0015      0.189
ff_1v98_m40     0.068     71.8         12.18       29.4       0.42         0.0003      0.0011
ss_1v62_m40_rl  0.157     74.3         9.66        34.0       0.99         0.103       0.0007
ff_1v98_125_rh  0.085     74.1         11.82       29.2       0.46         0.0008      0.184
ss_1v62_125_rl  0.163     73.3         11.83       29.6       0.69         0.0034      0.184
==============  ========  ===========  ==========  =========  ===========  ==========  =========

The jitter estimate (a stretch row, from ``.noise`` of one delay stage and
an impulse-sensitivity estimate) is listed below with the VCO's schematic
frequency at code 8 and VCTRL 0.8 V.

==============  ==========  ===========
Crossing        f (MHz)     Jitter (ps)
==============  ==========  ===========
ss_1v98_m40     57.78       12.1
ss_1v62_125     61.16       10.4
ff_1v62_125     69.93       9.3
ff_1v98_m40     66.15       13.3
ss_1v62_m40_rl  62.68       7.0
ff_1v98_125_rh  56.94       17.0
ss_1v62_125_rl  65.61       9.3
==============  ==========  ===========

3. Loop margins on the extracted core
-------------------------------------

After the core was drawn and the VCO's currents were set again, the pm
bench ran on the extracted VCO and pump at the corners of CI and at
ss_1v62_125, the crossing with the lowest Kvco (``signoff sim
crossings/ditlok_crossings.toml pm --corner NAME``, 2026-12-24). Its figures
are listed below.

==============  ==========  ===========  ===========  ==========  ============
Corner          PM (deg)    Window (mV)  Kvco         Ip R1 (V)   Band step
                                         (MHz/V)                  (MHz)
==============  ==========  ===========  ===========  ==========  ============
tt_1v80_27      58.34       83.3         64.1 - 90.7  0.216       3.24
ss_1v62_m40     57.21       58.6         56.3 - 83.3  0.235       3.17
ff_1v98_125     57.15       107.3        65.6 - 84.9  0.199       2.87
ss_1v62_125_rl  54.15       102.5        51.8 - 88.3  0.193       2.85
ss_1v62_125     56.85       23.1         43.2 - 73.2  0.257       3.04
==============  ==========  ===========  ===========  ==========  ============

At ss_1v62_125 the window margin is 3.1 mV above its 20 mV row. There the
resistor corner is high, so Ip R1 is at its largest, and the hot slow
transistors give the lowest Kvco at the top codes. That crossing is not a
corner of CI. It is the first place to look if the VCO or the filter
changes again.
