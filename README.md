# Hiltor

Hiltor is a 71 to 76 GHz receive front end for an E-band point-to-point backhaul transceiver on IHP SG13G2. The antenna reaches either the transmitter or the receiver through a single-pole double-throw switch whose shunt npn13G2 devices are used in reverse saturation behind lumped quarter-wave sections. A two-stage LNA follows: a common-emitter stage with emitter degeneration and a cascode that drives the next stage's 50 ohm input. A PTAT current-mirror bias with power-down and mode pins and the base-current drivers of the switch complete the core. Everything runs from one 1.5 V supply (plus or minus 5%) between -40 and 85 C.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). It holds the electrical table at every corner, the main curves, transmit power handling, supply current in each state, control timing, the path model's compression and temperature sweeps and the source-match circles. The control decode is transistor-level inside `swdrv` and `bias`, and the project has no synthesised logic, so no OpenROAD flow applies.

```
                 TX o
                    =  0.6 pF DC block                              (in the drawn core)
           TXN  +---+---+  QT: 4 x npn13G2 Nx=10, C to GND, E to line, base from BT
                |  lumped quarter-wave pi, 37 ohm (TX arm)          (outside the core)
   ANT o--||----J  10 kohm to GND
                |  lumped quarter-wave pi, 34 ohm (RX arm)
           RXN  +---+---+  QR: 4 x npn13G2 Nx=10, base from BR
                    |
        2.8 pH series, 63 pH shunt --> 0.33 pF --> Q1 (2 x Nx=5, Le 3.5 pH)
            --> 31 pH coil from VF (VCC - 0.3 V) --> 0.11 pF --> Q2/Q3 cascode (2 x Nx=5 each)
            --> 68 pH from VFO (VCC - 0.2 V), 0.66 pF, 168 pH series --> RFOUT o

   PD, TXEN --> swdrv --> BT, BR          PD, TXEN, MODE --> bias --> VB1, VB2
```

The coil values are those of the discrete coils. The drawn routes in front of them (up to 18 pH on the interstage) come from `cells/straps.spice`. Every kit device and every kit passive (DC blocks, junction resistor, the Q1 and Q3 feed resistors and their decoupling, output capacitor, VB2 capacitor, VCC decoupling) is drawn in one core, `hiltor_core`. The coils and the quarter-wave lines are lumped pi models with a Q of 15 outside it, in `cells/hiltor_fe.spice`, which takes their values from `cells/match.spice`.

## Ports

| Pin | Kind | Function |
|---|---|---|
| ANT | RF | antenna, 50 ohm, DC-blocked |
| TX | RF | from the transmit buffer, 50 ohm, DC-blocked |
| RFOUT | RF | to the next stage's 50 ohm input, DC-blocked |
| VCC, GND | supply | 1.425 to 1.575 V |
| PD | CMOS in | 1 powers everything down |
| TXEN | CMOS in | 1 transmit (ANT to TX), 0 receive |
| MODE | CMOS in | 1 full gain, 0 low power |

## Drawn core

`layout/core.py` draws the five leaves and the assembled core from the kit's PCells and wires them by hand, one file a part under `layout/`: the leaves (`spdt.py`, `swdrv.py`, `lna1.py`, `lna2.py`, `bias.py`), the RF row with its ground plane (`rfrow.py`), the control and bias lines (`control.py`) and the feeds, trunks and decoupling (`feeds.py`). `make gds` writes one GDS a cell to `build/gds/`, the filled wrapper `hiltor_core_filled`, and `cells/straps.spice`. The switch groups are mirror images about the junction, the PTAT pair is common-centroid (QA at the centre of the 3 by 3 array of QB units), the reference HBTs sit in the orientation of Q1 and Q2, the leg PMOS devices are one interdigitated row with a dummy at each end, and each half of Q1, Q2 and Q3 takes its base through a tee between the two. The Q3 base plate is the bottom plate of two cmims, one over the Q3 pair and one beside Q3b, whose top plates rise to a TopMetal2 ground. The RF row (switch, junction, both stages and the output capacitor) runs along the top over a Metal1 and Metal2 ground plane, stitched at 8 um pitch to a TopMetal2 ground that joins the TopMetal2 ground trunk. A Metal5 and TopMetal1 supply trunk runs under the ground trunk, and the drivers, the bias and the decoupling sit below. Every core pin and every bias net that a bench probes or sets a nodeset on is labelled in the top cell.

![Drawn core](doc/core_layout.png)

The picture is drawn by `make plots` (`layout/plot.py`) from `build/gds/hiltor_core.gds`.

| Configuration | Cells | Checks | Last run |
|---|---|---|---|
| `signoff/leaves.toml` (analog) | `spdt`, `swdrv`, `lna1`, `lna2`, `bias` | DRC, LVS, extraction, one row each from `blk_switch`, `blk_driver`, `blk_stage1`, `blk_stage2`, `blk_bias` at tt, slow_hot and fast_cold | `SIGNOFF OPEN`: `stage1_noise` misses at slow_hot (4.47 dB against 4.2 dB) and is listed |
| `signoff/core.toml` (analog) | `hiltor_core` | DRC, LVS against `cells/hiltor_core.spice`, extraction, `core_gain` from `blk_core`, the layout fault | `SIGNOFF PASS`, layout fault caught by LVS |
| `signoff/fill.toml` (analog) | `hiltor_core_filled` | DRC with the density rules, LVS against `cells/hiltor_core_filled.spice`, extraction, `filled_supply` (the filled core's supply current from `blk_filled`) | `SIGNOFF PASS` |
| `signoff/hiltor.toml` (models) | `hiltor_core` as extracted | every locked row at every corner, the project's own rows, the path model's agreement, two circuit faults | `SIGNOFF OPEN`: `il_tx` misses at slow_hot and slow_cold and is listed; the stretch rows isolation and P1dB are printed as missed and gate nothing |

Magic's netlist of the core holds one MOS device per finger, merges the two halves of each RF transistor and drops the switch HBTs' selft=0. `make extract` therefore writes the project's own extraction (`hiltor/extraction.py`): the schematic's devices on the drawn connectivity that LVS matched, with every wiring capacitor that Magic extracted, each MOS one device with its fingers' junction areas summed, and each HBT its own instance. `signoff/hiltor.toml` simulates it through `extracted = "path"`, which signoff holds to the schematic and to Magic's capacitance.

### What the extraction cannot see

The extraction holds capacitance only, so the script carries the rest from the drawing. What it covers, and how:

| Item | How it is carried | Where |
|---|---|---|
| RF paths between two core nets (ANT, TX and its DC block, both arms, lna_in to the Q1 bases, q1c, the interstage run to the Q2 bases, q3c, the output run, rfout, vf, vfo) | a series coil from the drawn route: 0.45 pH per um of metal over the plane, a via array at 0.45 pH per um of its height over the square root of its cuts, and the kit's sheet and cut resistance as its `rdc` | `cells/straps.spice`, simulated |
| Returns that set a row (the Q1 emitter, the Q2 emitter, each shunt group's collectors) | their own core pin, never joined to ground in the core, reaching ground at the top level through their estimate | `cells/straps.spice`, simulated |
| Every other return (decoupling, feed and VB2 capacitors, the Q3 base bypass) | a drop into the plane beside the device, printed by `make gds` against 2 pH and 0.3 ohm | bounded, not simulated |
| DC paths | cut arrays and widths from the kit's LEF (0.4 mA and 20 ohm a Via1 to Via4 cut, 1 mA/um Metal1, 2 mA/um Metal2 to Metal5) at the worst corner's current with margin, none dropping over 5 mV | bounded by `make gds`, not simulated |
| Ground islands | `layout/trace.py` traces ground on metal and vias alone (no substrate) and fails on any island | `make gds` |
| Fill | drawn in the wrapper only, 5 um from the RF lines; its capacitance at each RF pin is recorded once by `make fill-capacitance` into `layout/fill_capacitance.txt`, and a pin that gains more than 2 fF would get a generated shunt capacitor | under 0.01 fF at every pin, none generated |

`make gds` fails on any of these bounds that is missed and not listed in `signoff/pending`. Left out are the mutual inductance between paths, the plane's own impedance between its stitches, substrate loss, and skin effect beyond the coil model's Q of 15 at 73.5 GHz. The Q3 base bypass is over its bound (listed), and isolation is still optimistic wherever a ground return is shorter in the estimate than in silicon.

## Results at the typical corner

| Figure | Limit | tt | Unit |
|---|---|---|---|
| Full-gain gain at 73.5 GHz | at least 13 | 18.8 | dB |
| Lowest full-gain gain, 71 to 76 GHz |  | 17.6 | dB |
| Full-gain noise figure at 73.5 GHz | at most 8 | 5.67 | dB |
| ANT return loss, worst 71 to 76 GHz | at least 7 | 11.4 | dB |
| ANT return loss in low power, worst 71 to 76 GHz | at least 7 | 12.4 | dB |
| RFOUT return loss, worst 71 to 76 GHz |  | 9.43 | dB |
| RFOUT return loss in low power, worst 71 to 76 GHz |  | 8.86 | dB |
| Low-power gain at 73.5 GHz | at least 9 | 16.9 | dB |
| TX-to-ANT insertion loss | at most 2.5 | 2.32 | dB |
| Settling after power-down release (worse mode) | at most 40 | 8.55 | ns |
| Settling after a TX-to-RX toggle (worse mode) | at most 40 | 5.34 | ns |
| DC power, full gain | at most 40 | 26.6 | mW |
| Lowest K, 1 to 150 GHz, full gain | above 1 | 22.2 |  |
| Lowest B, 1 to 150 GHz, full gain | above 0 | 0.161 |  |
| Lowest K, low power | above 1 | 22.5 |  |
| Lowest B, low power | above 0 | 0.16 |  |
| Tone gain at the end of the TX-to-RX transient | at least 13 | 18.6 | dB |
| Stage currents within 5% after release | at most 40 | 10.5 | ns |
| Stage currents within 5% after a 1 us supply ramp | at most 500 | 0 | ns |
| TX isolation while receiving (stretch) | at least 25 | 22 | dB |
| Input P1dB (stretch) | at least -20 | -18.2 | dBm |
| Peak V_CE, power-down release and assertion | at most 1.6 | 1.513 | V |
| Peak V_CE, TX-to-RX toggle | at most 1.6 | 1.509 | V |
| Peak V_CE up to -16 dBm | at most 1.6 | 1.272 | V |
| Supply current in power-down | at most 50 | 0.339 | uA |
| Low-power over full-gain supply current | at most 0.85 | 0.685 |  |

Every figure in this section and the next is extracted, on the project's own extraction of the drawn core (capacitance only, with the strap estimates that `make gds` generates, see above). They come from one `signoff run signoff/hiltor.toml` on commit dd98889 on 2026-12-23 (6 cores, 22.4 min), read from its `values.csv` and each bench's post log. The tt column is at 1.5 V and 27 C, and `make` repeats it alone. Figures in bold miss their limit and are listed in `signoff/pending`.

![S-parameters at tt](doc/ds_sparams_tt.png)

![Settling after power-down release at tt](doc/ds_settle_pd_tt.png)

The two plots above are from the core before it was redrawn for silicon (commit 35d31a5 and earlier) and were not redrawn with these figures. `make datasheet-plots` (`hiltor/datasheet_plots.py`) draws them from tt runs under `build/`.

## Corners

The corners are tt, slow_hot (ss, wcs, 1.425 V, 85 C), slow_cold (ss, wcs, 1.425 V, -40 C) and fast_cold (ff, bcs, 1.575 V, -40 C).

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Unit |
|---|---|---|---|---|---|---|
| Full-gain gain at 73.5 GHz | at least 13 | 18.8 | 13.3 | 16.2 | 23 | dB |
| Lowest full-gain gain, 71 to 76 GHz |  | 17.6 | 11.7 | 14.9 | 22.2 | dB |
| Full-gain noise figure at 73.5 GHz | at most 8 | 5.67 | 7.55 | 5.56 | 4.09 | dB |
| ANT return loss, worst 71 to 76 GHz | at least 7 | 11.4 | 12.5 | 12.3 | 9.96 | dB |
| ANT return loss in low power, worst 71 to 76 GHz | at least 7 | 12.4 | 13.4 | 13.3 | 10.9 | dB |
| RFOUT return loss, worst 71 to 76 GHz |  | 9.43 | 9.92 | 10.9 | 6.58 | dB |
| RFOUT return loss in low power, worst 71 to 76 GHz |  | 8.86 | 11 | 10.6 | 6.39 | dB |
| Low-power gain at 73.5 GHz | at least 9 | 16.9 | 11.8 | 14.1 | 21.2 | dB |
| TX-to-ANT insertion loss | at most 2.5 | 2.32 | **2.62** | **2.53** | 2.07 | dB |
| Settling after power-down release (worse mode) | at most 40 | 8.55 | 9.39 | 13.6 | 8.62 | ns |
| Settling after a TX-to-RX toggle (worse mode) | at most 40 | 5.34 | 5.82 | 7.35 | 4.82 | ns |
| DC power, full gain | at most 40 | 26.6 | tt only | tt only | tt only | mW |
| Lowest K, 1 to 150 GHz, full gain | above 1 | 22.2 | 27 | 21.9 | 19.2 |  |
| Lowest B, 1 to 150 GHz, full gain | above 0 | 0.161 | 0.187 | 0.176 | 0.125 |  |
| Lowest K, low power | above 1 | 22.5 | 29 | 23.4 | 18.5 |  |
| Lowest B, low power | above 0 | 0.16 | 0.184 | 0.175 | 0.125 |  |
| Tone gain at the end of the TX-to-RX transient | at least 13 | 18.6 | 13.1 | 16 | 22.9 | dB |
| Stage currents within 5% after release | at most 40 | 10.5 | 11 | 15.3 | 11.3 | ns |
| Stage currents within 5% after a 1 us supply ramp | at most 500 | 0 | 0 | 0 | 0 | ns |
| TX isolation while receiving (stretch) | at least 25 | 22 | 20.5 | 21.3 | 23.4 | dB |
| Input P1dB (stretch) | at least -20 | -18.2 | -14.7 | -15.1 | -20.6 | dBm |
| Peak V_CE, power-down release and assertion | at most 1.6 | 1.513 | 1.434 | 1.435 | 1.590 | V |
| Peak V_CE, TX-to-RX toggle | at most 1.6 | 1.509 | 1.432 | 1.431 | 1.590 | V |
| Peak V_CE up to -16 dBm | at most 1.6 | 1.272 | 1.137 | 1.258 | 1.490 | V |
| Supply current in power-down | at most 50 | 0.339 | 3.66 | 0.972 | 0.0889 | uA |
| Low-power over full-gain supply current | at most 0.85 | 0.685 | 0.681 | 0.684 | 0.694 |  |
| Path model against transistors, full gain (model) | at most 1 | 0.0004 | 0.0004 | 0.0003 | 0.0006 | dB |
| Path model against transistors, low power (model) | at most 1 | 0.0003 | 0.0004 | 0.0001 | 0.0004 | dB |

The drawn core leaves 0.31 dB of gain and 0.45 dB of noise-figure margin at slow_hot, against the 2 dB and 1 dB aimed at, and the transmit loss misses its limit at the slow process corner at either end of the supply range: at slow_hot and slow_cold (1.425 V), and at the same process, passives and temperatures at 1.575 V, so it follows the HBT corner, not the supply. `doc/notes.rst` records the three attempts and the analysis. Isolation misses its stretch goal at every corner, and P1dB now misses only at fast_cold. The datasheet's mismatch table (Bias mirror spread, run M) is from this core, extracted.

## Sign-off

The project needs the `signoff` command (the machine's tested sign-off tool), ngspice 45, KLayout, Magic and netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` on each configuration ends in a verdict line, and only `SIGNOFF PASS` is signed off. `signoff/core.toml` and `signoff/fill.toml` are at `SIGNOFF PASS`, and `signoff/hiltor.toml` and `signoff/leaves.toml` at `SIGNOFF OPEN`: everything that fails is listed with its reason in `signoff/pending`, which CI prints. The open rows are `il_tx` (a locked row, missed after three recorded attempts on the core drawn for silicon), which misses at slow_hot and slow_cold and at the same slow process at 1.575 V, and `stage1_noise` in `signoff/leaves.toml` at slow_hot. The list also holds the Q3 base bypass return, which misses its 2 pH and 0.3 ohm bound (4.73 pH and 1.76 ohm after three recorded attempts), the datasheet, which still describes the core before the redraw apart from its mismatch table, the open points of the retune (the gain peak just below the band, the output match at fast_cold, isolation and P1dB) and the path model's settling estimate.

The project's own rows sit in `signoff/hiltor.toml` beside the locked limits. They hold the check deck to the hand figures of one quarter-wave section, the ANT return loss in low power to 7 dB, the peak V_CE of every HBT in the transients under 1.6 V, the supply current in power-down under 50 uA, the low-power supply current under 0.85 of full gain's, and both stage currents within 5% of their settled values 0.5 us after a 1 us supply ramp. The leaf rows of `signoff/leaves.toml` and the core row of `signoff/core.toml` are the project's own, from the budgets of the architecture.

Three planted faults are checked: the input-match series coil typed tenfold in `cells/match.spice` (caught by `s11` at fast_cold), the interstage feed coil typed tenfold in the same file (it moves the path model's gain, and `gain_full` misses at slow_hot), and, in `layout/control.py`, the TXEN line drawn on the PD line's track (caught by the core's LVS). A fourth, `tests/faults/vf_drop_removed.patch`, removes one vf capacitor's drop into ground, and `tests/test_ground_trace.py` sees the ground trace name the island.

The path model (`hiltor/model.py`) cascades the switch, the input match and both stages at 73.5 GHz from block figures that the `model` bench measures on the flat extracted core at each corner (`hiltor/model_bench.py`, decks in `benches/model/`). The rows `model_full` and `model_low` hold its gain within 1 dB of the whole path's in each mode.

## Set-up and use

- `make` runs every bench at tt and prints the results table (`build/results_tt/spec/table.md`).
- `make gds` draws the layouts, writes `cells/straps.spice`, prints the DC paths, the returns and the straps, traces ground on metal alone, and draws the filled wrapper. It fails on a ground island, or on a DC path or return past its bound that `signoff/pending` does not list. `make extract` then writes Magic's and the project's own extraction of the core.
- `make check` runs the Python tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. It fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.
- `make fill-capacitance` extracts the filled wrapper once, outside CI, and writes what the fill adds to each RF pin to `layout/fill_capacitance.txt`.
- `make crossings` runs each block's shortest bench at the crossing corners of `crossings/corners.toml`, outside CI. The results are in `doc/notes.rst`.
- `make compression` and `make temperature` run the path model's long sweeps (the input compression curve at tt with transistor points, gain and noise figure from -40 to 85 C at each process corner) into `build/model/`. Their results are in the datasheet.
- `make touchstone` writes .s3p files of every corner in full gain, low power and transmit to `build/touchstone/`. `make txpower` and `make supply` run the transmit power-handling and supply-current benches (outside CI), `make source_match` draws the stage-one circles, and `make datasheet-plots` draws the datasheet's curves from the runs under `build/`.
- `.ci/run` installs the Python packages of `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest) and runs `make check`. A whole run from a clean clone with an empty HOME took 1453 s of `make check` on this 8-core machine on 2026-12-23 (commit 47dda86), 132 CPU minutes, and ended with core and fill at `SIGNOFF PASS` and hiltor and leaves at `SIGNOFF OPEN`. Its hiltor figures are identical to those in the tables above. It has not been timed on 2 cores; from the CPU minutes it needs about 70 minutes there, inside CI's 120.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block (`spdt`, `swdrv`, `lna1`, `lna2`, `bias`), the drawn core `hiltor_core.spice` and its filled wrapper, the lumped coil and quarter-wave models, the strap estimates `straps.spice` (generated by `make gds`), the top level `hiltor_fe.spice` and its coil and line values `match.spice` |
| `layout/` | `core.py`, the KLayout script of the core, with one file a leaf and a part of the core beside it, `ledger.py` (the kit's current and resistance figures and the record of DC paths, returns and straps), `trace.py` (the metal-only ground trace), `fill.py` (the filled wrapper and its capacitance record) and `plot.py`, which draws the picture |
| `benches/` | plain ngspice decks, one a bench, `harness.inc` (supply through the package estimate, control pins through 500 ohm), `neighbours.inc` and `straps.inc` (the core's neighbourhood of the leaves for the block benches), the path model's block decks (`model/`) and the stage-one circle decks (`circles/`) |
| `hiltor/` | the measurement package (S-parameter figures through scikit-rf, spot noise figure, tone envelope, settling and compression), the own extraction, the batch ngspice runner of the own decks, the path model and its bench, the source-match helper, the Touchstone writer and the datasheet plots |
| `tests/` | tests of the measurements, the extraction and the check deck, the planted faults, and the inputs written for the tests (`tests/cases/`) |
| `signoff/` | the locked limits, the four configurations and the pending list |
| `crossings/` | the crossing corners and their configurations |
| `doc/` | the datasheet, the design review table, the design notes and the pictures |

## Benches

Every RF port is terminated exactly once. In `.sp` the port source's own 50 ohm is the termination, in transients one 50 ohm source resistance at ANT and one 50 ohm load at RFOUT and TX, and in `.noise` the same with a noiseless source and RFOUT load. Transient gain is the transducer gain 20 log(2 |V_RFOUT| / |E|), fitted cycle by cycle. VCC comes through 0.5 nH and 0.3 ohm onto the on-chip decoupling.

| Bench | Analysis | Figures |
|---|---|---|
| `check` | one 50 ohm quarter-wave section, `.sp` and a transient | `s21_db`, `s11_db`, `tran_gain_db` |
| `sp_full` | 3-port `.sp`, 1 to 150 GHz, receive, full gain | `gain_db`, `gain_min_db` (71 to 76 GHz), `rl_db`, `rl_out_db`, `k_min`, `b_min`, `iso_db` |
| `sp_low` | the same in low power, and the supply current in both modes | `gain_db`, `k_min`, `b_min`, `supply_ratio` |
| `sp_tx` | `.sp` in transmit | `il_db` |
| `noise` | `.noise` at 73.5 GHz, source noise at 290 K | `nf_db` |
| `settle_pd` | PD released at 5 ns (full gain) and at 80 ns (low power), -40 dBm tone | `settle_ns`, `bias_ns`, `power_mw`, `pd_current_ua`, `vce_peak_v` |
| `settle_trx` | TXEN falls at 5 ns (full gain) and at 80 ns (low power), -40 dBm tone | `settle_ns`, `rx_gain_db`, `vce_peak_v` |
| `p1db` | one 62 ns transient, -40 dBm for 14 ns, then -28, -25, -22, -19, -16 and -13 dBm for 8 ns each | `ip1db_dbm`, `vce_peak_v` (up to -16 dBm) |
| `mirror` | 10 ns transient, receive, full gain | `ic1_ma`, `ic2_ma` |
| `model` | command bench: block decks at the block boundaries and the whole path at 73.5 GHz, both modes | `gain_err_full_db`, `gain_err_low_db`, the model's gain, NF and P1dB |
| `powerup` | VCC ramped from 0 in 1 us with PD low, 1.6 us transient | `startup_ns` |
| `blk_*` | one leaf (or the core) with its neighbours, in `leaves.toml` and `core.toml` | see `signoff/leaves.toml` |

Each settle bench runs one 135 ns transient at a 0.35 ps step that holds two 60 ns windows, full gain from 0 to 60 ns and low power from 75 to 135 ns, with power-down (or transmit) held from 60 to 80 ns. One transient instead of two keeps the run to one fresh operating point, because ngspice forgives only the first self-heating NaN of a process (see `doc/notes.rst`). The settling reference is the small-signal gain and the operating currents of the same deck in the settled state. `settle_ns` runs from the control edge to the end of the last 73.5 GHz cycle more than 1 dB from that reference. It reads 60 ns when the last 5 ns lie more than 0.3 dB or 2% away, when the gain before the edge was less than 20 dB below the reference, or (power-down only) when the supply drew more than 50 uA before the release.

`ip1db_dbm` is interpolated between the two levels that bracket 1 dB of compression, and is not printed where no pair does. The decks probe the core's inner nets by their flat names in the extracted core (`xfe.xcore.xbias_nb`), so the transient decks run on the extracted core only.
