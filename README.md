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

RESULTS_TABLE

## 3. Use

Two commands set everything up on a fresh machine of this kind and run:

    make lock            # enable, calibrate and lock at tt_1v80_27
    make test            # the measurement scripts' tcltest cases

`make lock CORNER=ss_1v62_m40` runs another corner, and prints the output
frequency, the lock time and VCTRL at lock among the bench's figures. The
other targets are listed below.

| Target            | Action                                                         |
|-------------------|----------------------------------------------------------------|
| `make cal-sweep`  | prints every band's frequency at VCTRL = 0.8 V at each corner   |
| `make netlist`    | netlists the xschem leaf cells into `build/xschem/`             |
| `make cosim`      | builds the band search for ngspice's d_cosim with Verilator     |
| `make layout`     | fails with its reason, because the core is not drawn yet        |
| `make lock-pex`   | fails with its reason, because there is no extracted core yet   |
| `make model-compare` | fails with its reason, because the model is not written yet  |

## 4. Sign-off

The project needs `signoff`, the sign-off tool installed on the machine.
`bash .ci/run` builds everything from source, runs `make test` and then
`signoff run` on each configuration in `signoff/`. Only a last line of
SIGNOFF PASS is signed off. Every row not yet met, and every part of the
specification not yet built, is listed in `signoff/pending`, which CI
prints.

## 5. Folders

The folders follow the design's views.

| Folder      | Contents                                                  |
|-------------|-----------------------------------------------------------|
| `xschem/`   | leaf schematics and symbols, and the generator of those that are typed out by script |
| `spice/`    | the top level `ditlok.spice`                              |
| `rtl/`      | band search and its d_cosim wrapper                       |
| `benches/`  | ngspice decks and the pm command bench                     |
| `meas/`     | Tcl measurement scripts                                   |
| `tests/`    | tcltest cases and their inputs                             |
| `signoff/`  | sign-off configuration, locked limits and the pending list |
| `doc/`      | design review record and design notes                      |
