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
schematics. All runs are of 2026-12-24.

| Figure                         | Schematic tt | Schematic ss | Schematic ff | Extracted tt | Extracted ss | Extracted ff | Extracted ss_1v62_125_rl | Limit |
|--------------------------------|-----:|-----:|-----:|-----:|-----:|-----:|-----:|----------------|
| Output frequency (MHz)         | 64.00048 | 63.99952 | 64.00016 | 64.00016 | 64.00048 | 64.00016 | 63.99984 | 63.936–64.064 |
| Lock time from EN (us)         | 7.28 | 5.41 | 7.03 | 6.28 | 6.78 | 6.53 | 6.16 | 14 (8 at tt, stretch) |
| Band chosen                    | 3    | 5    | 3    | 8    | 11   | 8    | 8    |               |
| VCTRL at lock (V)              | 0.815 | 0.803 | 0.827 | 0.809 | 0.805 | 0.815 | 0.814 |             |
| VCTRL − Ip·R1 (V)              | 0.600 | 0.569 | 0.629 | 0.594 | 0.570 | 0.617 | 0.623 | ≥ 0.45      |
| VCTRL + Ip·R1 (V)              | 1.031 | 1.038 | 1.025 | 1.025 | 1.039 | 1.013 | 1.006 | ≤ 1.15      |
| VCTRL ripple, p-p (mV)         | 0.17 | 0.19 | 0.15 | 0.31 | 0.56 | 0.31 | 0.38 | ≤ 12          |
| Static offset (ns)             | 0.04 | 0.06 | 0.03 | 0.10 | 0.04 | 0.10 | 0.02 | ≤ 0.4         |
| First pulse after release (ns) | 6.1  | 5.9  | 4.7  | 1.5  | 12.0 | 2.5  | 1.7  | ≤ 25          |
| Supply power (mW)              | 0.240 | 0.178 | 0.318 | 0.270 | 0.207 | 0.355 | 0.238 | ≤ 0.6 at tt |

Several figures moved by more than 10% between the views. The bare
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

The block rows of the same extracted CI run are listed below.

| Figure                              | Bench  | tt_1v80_27 | ss_1v62_m40 | ff_1v98_125 | ss_1v62_125_rl | Limit |
|-------------------------------------|--------|-----------:|------------:|------------:|---------------:|----------------|
| Up/down mismatch, worst of 30 (%)   | cp     | 2.86       | 3.37        | 2.45        |                | ≤ 5            |
| Dump buffer phase margin (deg)      | cpbuf  | 73.0       | 75.4        | 71.3        | 72.7           | ≥ 60           |
| Dump buffer unity gain, ends (MHz)  | cpbuf  | 10.4       | 7.8         | 12.3        | 10.7           | ≥ 5            |
| Loop phase margin, least band (deg) | pm     | 58.3       | 57.2        | 57.2        | 54.2           | ≥ 50           |
| Window margin (mV)                  | pm     | 83.3       | 58.6        | 107.3       | 102.5          | ≥ 20           |
| Kvco over all bands (MHz/V)         | pm     | 64–91      | 56–83       | 66–85       | 52–88          |                |
| Ip·R1 (V)                           | pm     | 0.216      | 0.235       | 0.199       | 0.193          |                |
| Least band overlap (counts)         | bands  | 8.6        | 7.7         | 8.8         | 7.1            | ≥ 1            |
| Hold settling (mV)                  | lf     | 0.0009     | 0.72        | 0.0007      | 0.0033         | ≤ 2            |
| Hold leakage (nA)                   | lf     | 0.0009     | 0.0007      | 0.18        | 0.18           | ≤ 10           |
| Period jitter, estimate (ps rms)    | jitter | 7.3        | 6.6         | 9.3         | 7.6            | ≤ 20 (stretch) |

The drawn pump is 17,482 um² and the drawn VCO 4,961 um² (`signoff run`
on `signoff/ditlok_cp.toml` and `signoff/ditlok_vco.toml`, which also judge
cp_mismatch and band_overlap on each block alone). Their pictures are
`doc/plots/ditlok_cp_layout.png` and `doc/plots/ditlok_vco_layout.png`.

Mismatch is the worst over VCTRL 0.45 to 1.15 V in each of 30 fixed-seed
mismatch samples per corner.
The jitter figure is an estimate from `.noise` of one delay stage and an
impulse-sensitivity factor, because ngspice has no periodic noise analysis.
The stage is a copy from its schematic, biased by the extracted VCO, with
the 7 fF that extraction gives a ring node.
The power figure contains the transistor-level circuit, its bench
reference current and the std-cell buffers, but not the band search, which
runs as RTL in d_cosim and draws nothing in the simulation.

The event-driven model (`model/ditlok_model.sv`, `doc/notes/model.rst`)
takes its parameters from the block benches at the same corner and runs
the band search's own RTL in its loop. At tt_1v80_27, started on the
transistors' band, its lock time was 6.280 us against 6.280 us for the
transistors with the extracted core (`make model-compare`, 2026-12-24).
Its long records at every corner and crossing are in `doc/records/`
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
| `signoff/ditlok.toml`      | models | every row of the whole PLL, with the drawn core extracted, at the three corners and ss_1v62_125_rl |
| `signoff/ditlok_vco.toml`  | analog | DRC, LVS and extraction of the VCO and the pump, and band_overlap on the extracted VCO over 0.45 to 1.15 V |
| `signoff/ditlok_cp.toml`   | analog | DRC, LVS and extraction of the pump, and cp_buffer_pm on the extracted pump, its VTRK loaded by kit copies of the hold switches |

Planted faults are `tests/faults/*.patch`, each caught by the row named:
a hold switch of the filter drawn ten times too long (hold_settle), a
quarter of C1 wired to VCTRL (filter_lead, the filter's peak phase lead
from the short lfz bench, and the phase margin and the model's figures move
with the filter they read), a band leg's switch left off SUM in the VCO's
layout (LVS) and the band search's count target set to 31 (logic_bench).
CI aims at 30 minutes on 8 cores, but its runs need about 238 core-minutes, and the last clean-clone run took 2436 s. The load, the scheduling in `.ci/run` and the wall time of each clean-clone run are given in `doc/notes/ci.rst`.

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
