# Ditlok

Ditlok is a self-calibrating integer-N charge-pump PLL for SKY130 (sky130A,
1.8 V devices). It multiplies an 8 MHz reference by eight and delivers a
64 MHz clock for the sample clock and baseband logic of a low-power radio.
At enable, a band search sets the ring oscillator's 4-bit coarse code while
the loop filter is held at a bench-supplied 0.8 V, and the third-order loop
then locks.

## 1. Block diagram

```
          +-----+  UP/UPB  +----+  VCTRL   +-----------+   CLK   +-----+
 REF ---->| PFD |--------->| CP |----+---->| VCO       |---+---->| buf |--> CLK64
   +----->|     |  DN/DNB  |    |    |     | band legs |   |     +-----+
   |      +-----+          +----+    |     +-----------+   |
   |         ^ RSTB          ^ IREF  |        ^ BAND       |
   |         |               |     +----+     |            |
   |         |               |     | LF |<----+---- VCAL   |
   |         |               |     +----+     |  (CAL)     |
   |      +--+-------------------------+------+--+         |
   |      | band search (RTL, d_cosim)            |<--------+
   |      +--+------------------------------------+
   |         | RSTB
   |      +--v---+
   +------| /8   |<------------------------------------------+ CLK
          +------+
```

The pump steers its currents into a dump node that a unity-gain buffer holds
at VCTRL (VTRK). The filter is R1 (res_high_po) in series with C1
(cap_mim_m3_1), with C2 across both, and T-shaped hold switches whose middle
nodes follow VTRK. The VCO is a five-stage current-starved ring on its own regulated
supply, VREG (5/3 of VCAL), whose starving current is the sum of a folded
V-to-I current (VCTRL across res_high_po), a fixed base current and four
binary band legs. The divider is
a TSPC divide-by-8 whose first rising edge after release is the eighth VCO
edge.

## 2. Results

The core (the VCO with its band legs, and the pump with its dump buffer) is
drawn in Magic and extracted. The main figures of the whole loop are listed
below for two views. The schematic columns come from `signoff sim
signoff/ditlok.toml lock --schematic` at each corner, with every block
simulated from its schematic and no wire loads (the Ip·R1 probe then still
ran inside the transient). The extracted columns come from the whole
`signoff run signoff/ditlok.toml` of a clean-clone CI run, with the drawn VCO
and pump simulated from their extracted netlists and the rest from their
schematics. The extracted columns are of the clean-clone CI run of commit
50bfbaf (2026-12-25), with the VCO on its regulated supply. The schematic
columns are of 2026-12-24 and of the earlier VCO on VDD, and were not run
again.

| Figure                         | Schematic tt | Schematic ss | Schematic ff | Extracted tt | Extracted ss | Extracted ff | Extracted ss_1v62_125_rl | Limit |
|--------------------------------|-----:|-----:|-----:|-----:|-----:|-----:|-----:|----------------|
| Output frequency (MHz) | 64.00048 | 63.99952 | 64.00016 | 64.00016 | 64.00016 | 64.00016 | 64.00048 | 63.936–64.064 |
| Lock time from EN (us) | 7.28 | 5.41 | 7.03 | 7.66 | 8.16 | 4.78 | 6.53 | 14 (8 at tt, stretch) |
| Band chosen | 3 | 5 | 3 | 7 | 11 | 8 | 6 |  |
| VCTRL at lock (V) | 0.815 | 0.803 | 0.827 | 0.831 | 0.831 | 0.788 | 0.808 |  |
| VCTRL − Ip·R1 (V) | 0.600 | 0.569 | 0.629 | 0.615 | 0.596 | 0.590 | 0.616 | ≥ 0.45 |
| VCTRL + Ip·R1 (V) | 1.031 | 1.038 | 1.025 | 1.046 | 1.065 | 0.987 | 0.999 | ≤ 1.15 |
| VCTRL ripple, p-p (mV) | 0.17 | 0.19 | 0.15 | 0.34 | 0.60 | 0.29 | 0.40 | ≤ 12 |
| Static offset (ns) | 0.04 | 0.06 | 0.03 | 0.08 | 0.07 | 0.11 | 0.03 | ≤ 0.4 |
| First pulse after release (ns) | 6.1 | 5.9 | 4.7 | 2.0 | 2.5 | 14.1 | 7.3 | ≤ 25 |
| Supply power (mW) | 0.240 | 0.178 | 0.318 | 0.297 | 0.234 | 0.365 | 0.273 | ≤ 0.6 at tt |

Several figures moved by more than 10% between the views. The extracted
runs of the regulated VCO lock more slowly than before (7.66 against 6.28 us
at typical), because its Kvco is lower (58 against 75 MHz/V where the lock
band runs). Between the earlier views the bare
schematic carries no wire capacitance on the ring nodes, while the drawn
ring carries 6 to 8 fF on each, so the VCO's currents were set for the
extracted ring (`doc/notes/vco.rst`). The schematic VCO therefore runs fast
and locks in bands 3 to 5 instead of 8 to 11, which changes the loop's Kvco
and the phase at release, and with them the lock time and the first pulse.
The extracted VCO draws more supply current for the same frequency, which
raises the power. In the schematic runs the probe's follower loaded VCTRL
with 0.26 pF (`doc/notes/lock.rst`), which lowered the ripple there. The
larger offsets of the extracted runs are put down to the steering nodes'
wire capacitance in the drawn pump. No run separates that cause from the
others.

Since then CI judges the crossing ss_1v62_125_rl by its pm rows alone
(`signoff/ditlok_pm_rl.toml`), so its columns here stay those of the run of
50bfbaf, when it was a corner of every row.

The block rows of the same extracted CI run are listed below. The jitter
row comes from `signoff sim signoff/ditlok.toml jitter` at each corner
after that run, with the ring's ramp taken on VREG (the CI run took it on
VDD and printed 3.2 to 9.5 ps).

| Figure                              | Bench  | tt_1v80_27 | ss_1v62_m40 | ff_1v98_125 | ss_1v62_125_rl | Limit |
|-------------------------------------|--------|-----------:|------------:|------------:|---------------:|----------------|
| Up/down mismatch, worst of 30 (%)   | cp     | 2.86       | 3.37        | 2.45        |                | ≤ 5            |
| Dump buffer phase margin (deg) | cpbuf | 73.0 | 75.4 | 71.3 | 72.7 | ≥ 60 |
| Dump buffer unity gain, ends (MHz)  | cpbuf  | 10.4       | 7.8         | 12.3        | 10.7           | ≥ 5            |
| Loop phase margin, least band (deg) | pm | 58.1 | 58.3 | 56.7 | 56.1 | ≥ 50 |
| Window margin (mV) | pm | 86.3 | 60.8 | 107.5 | 116.7 | ≥ 20 |
| Kvco where each band runs at 64 MHz (MHz/V) | pm | 58–61 | 46–51 | 62–63 | 62–69 |  |
| Ip·R1 (V)                           | pm     | 0.216      | 0.235       | 0.199       | 0.193          |                |
| Least band overlap (counts) | bands | 18.1 | 14.9 | 19.4 | 19.6 | ≥ 1 |
| Pushing at code 8 (MHz/V)           | push   | +0.16      | +0.61       | +0.23       | +1.86          | within ±2      |
| Regulator phase margin (deg)        | reg    | 65.6       | 71.2        | 72.0        | 65.3           | ≥ 60           |
| Regulator dropout (V)               | reg    | 0.079      | 0.049       | 0.142       | 0.107          | ≤ 0.22         |
| VREG settling after a VDD ramp (us) | regstart | 0.038    | 0.031       | 0.039       | 0.065          | ≤ 1            |
| V-to-I phase margin (deg)           | vi     | 74.7       | 83.1        | 66.7        | 70.1           | ≥ 60           |
| Hold settling (mV)                  | lf     | 0.0009     | 0.72        | 0.0007      | 0.0033         | ≤ 2            |
| Hold leakage (nA)                   | lf     | 0.0009     | 0.0007      | 0.18        | 0.18           | ≤ 10           |
| Period jitter, estimate (ps rms)    | jitter | 13.4       | 14.5        | 15.0        | 13.7           | ≤ 20 (stretch) |

The drawn pump is 17,482 um² and the drawn VCO 4,961 um² (`signoff run`
on `signoff/ditlok_cp.toml` and `signoff/ditlok_vco.toml`, which also judge
cp_mismatch and band_overlap on each block alone). Their pictures are
`doc/plots/ditlok_cp_layout.png` and `doc/plots/ditlok_vco_layout.png`.

Mismatch is the worst over VCTRL 0.45 to 1.15 V in each of 30 fixed-seed
mismatch samples per corner.
The jitter figure is an estimate from `.noise` of one delay stage and an
impulse-sensitivity factor, because ngspice has no periodic noise analysis.
The stage is a copy from its schematic, biased by the extracted VCO, with
the 7.8 fF that extraction gives a ring node, on the extracted VCO's VREG.
The power figure contains the transistor-level circuit, its bench
reference current and the std-cell buffers, but not the band search, which
runs as RTL in d_cosim and draws nothing in the simulation.

The event-driven model (`model/ditlok_model.sv`, `doc/notes/model.rst`)
takes its parameters from the block benches at the same corner and runs
the band search's own RTL in its loop. At tt_1v80_27, started on the
transistors' band, its lock time was 8.030 us against 7.655 us for the
transistors with the extracted core, 4.9% apart (model bench of the CI run
of 50bfbaf, 2026-12-25).
Its long records at every corner and crossing, made with the earlier VCO on
VDD and not run again, are in `doc/records/`
(`make records`). The band search passes its self-checking bench (796
checks, no failure, no unknown output after reset) and the stock OpenROAD
flow on sky130hd with no violation and positive setup and hold slack at
both Liberty corners with a 5% derate (`doc/notes/flow.rst`). The
datasheet is `doc/datasheet.rst`.

## 3. Use

Two commands set everything up on a fresh machine of this kind and run:

    make lock            # enable, calibrate and lock at tt_1v80_27
    make test            # the measurement scripts' tcltest cases

`make lock` simulates every block from its schematic, and `make lock-pex`
simulates the drawn core (the VCO and the pump) from its extracted netlist,
after `make layout`. `make lock CORNER=ss_1v62_m40` runs another corner. A
name that is not a corner of `signoff/ditlok.toml` is refused with the list
of corners. Each corner runs in its own folder, `build/lock/CORNER` or
`build/lock-pex/CORNER`, so two corners can run side by side, and the run
itself is in `spec/lock/CORNER` below it. Its `edges.txt` is the edge
record (every REF, divider and last-window CLK64 edge, the offsets and the
first pulse width), `vctrl.dat` holds VCTRL over the last 20 reference
cycles, and `run.log` and `post.log` hold the deck's and the measurement
script's output. A run takes about 13 minutes, and it ends by printing its
main figures, each after the corner's name. The other targets are listed
below.

| Target               | Action                                                                  |
|----------------------|-------------------------------------------------------------------------|
| `make lock-pex`      | the lock bench with the extracted core at `CORNER`, into `build/lock-pex/CORNER` |
| `make relock`        | relock after EN and a 2 us and a 5 us REF gap at `CORNER`, into `build/relock/CORNER` (about 40 minutes, outside CI) |
| `make cal-sweep`     | prints every band's frequency at VCTRL = 0.8 V at each corner of CI, one corner after another (11.2 minutes for three corners on a shared machine, before ss_1v62_125_rl was added) |
| `make netlist`       | netlists the xschem leaf cells into `build/xschem/`                     |
| `make cosim`         | builds the band search for ngspice's d_cosim with Verilator             |
| `make layout`        | runs each core block's Magic script (`layout/CELL.tcl`) into `build/layout/CELL.gds` |
| `make layout-plots`  | draws `doc/plots/CELL_layout.png` from each layout with KLayout          |
| `make schematic-plots` | prints the drawn sheets to `doc/plots/NAME_schematic.png` under Xvfb  |
| `make flow`          | takes the band search through the stock OpenROAD flow on sky130hd into `build/flow` and prints its routing and antenna violations and its slacks at the slow and fast Liberty corners (about 2 minutes, outside CI) |
| `make model-compare` | the model bench at tt_1v80_27: block runs and the transistor lock with the extracted core, then the model; prints both lock times and their difference (about 20 minutes) |
| `make records`       | the model's long records (bands, lock range, overload margin) at every corner and crossing into `doc/records/` |
| `make datasheet-plots` | draws the datasheet's curves into `doc/plots/` with gnuplot, from runs of `make lock-pex`, `make model-compare` and `make records` |

The crossings of the corner ranges are corners of
`crossings/ditlok_crossings.toml`, which includes `signoff/ditlok.toml`, so
`signoff sim crossings/ditlok_crossings.toml BENCH --corner NAME` runs any
bench at any of them.

## 4. Sign-off

The project needs `signoff`, the sign-off tool installed on the machine.
`bash .ci/run` builds everything from source (netlists, the d_cosim
library and the core's layout), runs `make test` and then `signoff run` on
each configuration in `signoff/`, side by side. Only a last line of
SIGNOFF PASS is signed off. Every row not yet met, and every part of the
specification not yet built, is listed in `signoff/pending`, which CI
prints. The configurations are listed below.

| Configuration              | Kind   | Judges                                                        |
|----------------------------|--------|---------------------------------------------------------------|
| `signoff/ditlok.toml`      | models | every row of the whole PLL, with the drawn core extracted, at the three corners |
| `signoff/ditlok_pm_rl.toml` | models | the phase margin and the window margin (pm bench) at crossing ss_1v62_125_rl, where the phase margin was once lost |
| `signoff/ditlok_vco.toml`  | analog | DRC, LVS and extraction of the VCO and the pump, and band_overlap on the extracted VCO at the window's ends, 0.45 and 1.15 V |
| `signoff/ditlok_cp.toml`   | analog | DRC, LVS and extraction of the pump, and cp_buffer_pm on the extracted pump, its VTRK loaded by kit copies of the hold switches |

Planted faults are `tests/faults/*.patch`, each caught by the row named:
a hold switch of the filter drawn ten times too long (hold_settle), a
quarter of C1 wired to VCTRL (filter_lead, the filter's peak phase lead
from the short lfz bench, and the phase margin and the model's figures move
with the filter they read), a band leg's switch left off SUM in the VCO's
layout (LVS) and the band search's count target set to 31 (logic_bench).
CI aims at 30 minutes on 8 cores and at 180 core-minutes. The clean-clone run of 8b5b00e on two cores exited 0 after 86.8 minutes and printed 171.8 core-minutes; the 8-core wall time of that commit was not measured. The load, the scheduling in `.ci/run` and the wall time of each clean-clone run are given in `doc/notes/ci.rst`.

## 5. Folders

The folders follow the design's views.

| Folder        | Contents                                                  |
|---------------|-----------------------------------------------------------|
| `xschem/`     | leaf schematics and symbols                               |
| `spice/`      | the top level `ditlok.spice`                              |
| `layout/`     | Magic scripts of the drawn core and the layout plot script |
| `rtl/`        | band search and its d_cosim wrapper                       |
| `benches/`    | ngspice decks, the pm, model and logic command benches, and the relock and records configurations |
| `model/`      | event-driven model, its run top, the band search's bench and the records script |
| `flow/`       | stock OpenROAD flow script, settings and constraints of the band search |
| `meas/`       | Tcl measurement scripts                                   |
| `tests/`      | tcltest cases, their inputs and the planted faults        |
| `signoff/`    | sign-off configurations, locked limits and the pending list |
| `crossings/`  | the configuration that adds the crossings as corners      |
| `doc/`        | datasheet, design review record, design notes, model records and plots |
