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
nodes follow VTRK. The VCO is a five-stage current-starved ring whose
starving current is the sum of a V-to-I current degenerated with
res_high_po, a fixed base current and four binary band legs. The divider is
a TSPC divide-by-8 whose first rising edge after release is the eighth VCO
edge.

## 2. Results

The figures below come from one whole `signoff run signoff/ditlok.toml`, in
which every block was simulated from its schematic (no layout is drawn
yet). The bench that printed each figure is named in the second column.
The model and the extracted core have no figures yet.

| Figure                              | Bench  | tt_1v80_27 | ss_1v62_m40 | ff_1v98_125 | Limit          |
|-------------------------------------|--------|-----------:|------------:|------------:|----------------|
| Output frequency (MHz)              | lock   | 64.0002    | 64.0002     | 64.0002     | 63.936–64.064  |
| Lock time from EN (us)              | lock   | 4.03       | 4.03        | 6.91        | 14 (8 at tt, stretch) |
| Band chosen                         | lock   | 8          | 10          | 9           |                |
| VCTRL at lock (V)                   | lock   | 0.797      | 0.798       | 0.788       |                |
| VCTRL − Ip·R1 (V)                   | lock   | 0.617      | 0.602       | 0.622       | ≥ 0.45         |
| VCTRL + Ip·R1 (V)                   | lock   | 0.977      | 0.993       | 0.953       | ≤ 1.15         |
| Ip·R1 (V)                           | lock   | 0.180      | 0.196       | 0.165       |                |
| VCTRL ripple, p-p (mV)              | lock   | 0.14       | 0.18        | 0.16        | ≤ 12           |
| Static offset (ns)                  | lock   | 0.03       | 0.06        | 0.03        | ≤ 0.4          |
| First pulse after release (ns)      | lock   | 6.4        | 3.9         | 15.8        | ≤ 25           |
| Supply power (mW)                   | lock   | 0.202      | 0.163       | 0.275       | ≤ 0.6 at tt    |
| Up/down mismatch, worst of 30 (%)   | cp     | 2.42       | 2.92        | 1.95        | ≤ 5            |
| Dump buffer phase margin (deg)      | cpbuf  | 71.1       | 73.1        | 69.7        | ≥ 60           |
| Loop phase margin, least band (deg) | pm     | 54.7       | 55.7        | 51.9        | ≥ 50           |
| Window margin (mV)                  | pm     | 119.6      | 97.2        | 140.9       | ≥ 20           |
| Kvco over all bands (MHz/V)         | pm     | 66–90      | 59–85       | 66–82       |                |
| Least band overlap (counts)         | bands  | 8.9        | 8.0         | 8.9         | ≥ 1            |
| Hold settling (mV)                  | lf     | 0.0002     | 0.71        | 0.0003      | ≤ 2            |
| Hold leakage (nA)                   | lf     | 0.0009     | 0.0007      | 0.18        | ≤ 10           |
| Period jitter, estimate (ps rms)    | jitter | 10.3       | 7.7         | 13.8        | ≤ 20 (stretch) |

Mismatch is the worst over VCTRL 0.45 to 1.15 V in each of 30 fixed-seed
mismatch samples per corner.
The jitter figure is an estimate from `.noise` of one delay stage and an
impulse-sensitivity factor, because ngspice has no periodic noise analysis.
The power figure contains the transistor-level circuit, its bench
reference current and the std-cell buffers, but not the band search, which
runs as RTL in d_cosim and draws nothing in the simulation.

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
| `make model-compare` | fails with its reason, because the model is not written yet             |

The crossings of the corner ranges are corners of
`crossings/ditlok_crossings.toml`, which includes `signoff/ditlok.toml`, so
`signoff sim crossings/ditlok_crossings.toml BENCH --corner NAME` runs any
bench at any of them.

## 4. Sign-off

The project needs `signoff`, the sign-off tool installed on the machine.
`bash .ci/run` builds everything from source, runs `make test` and then
`signoff run` on each configuration in `signoff/`. Only a last line of
SIGNOFF PASS is signed off. Every row not yet met, and every part of the
specification not yet built, is listed in `signoff/pending`, which CI
prints. On a clean clone with 8 cores `bash .ci/run` took about 16 minutes,
most of it the lock bench (about 13 minutes a corner, run side by side).

## 5. Folders

The folders follow the design's views.

| Folder        | Contents                                                  |
|---------------|-----------------------------------------------------------|
| `xschem/`     | leaf schematics and symbols, and the generator of those that are typed out by script |
| `spice/`      | the top level `ditlok.spice`                              |
| `layout/`     | Magic scripts of the drawn core and the layout plot script |
| `rtl/`        | band search and its d_cosim wrapper                       |
| `benches/`    | ngspice decks, the pm command bench and the relock configuration |
| `meas/`       | Tcl measurement scripts                                   |
| `tests/`      | tcltest cases, their inputs and the planted faults        |
| `signoff/`    | sign-off configurations, locked limits and the pending list |
| `crossings/`  | the configuration that adds the crossings as corners      |
| `doc/`        | design review record, design notes and plots              |
