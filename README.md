# Hiltor

Hiltor is a 71 to 76 GHz receive front end for an E-band point-to-point backhaul transceiver on IHP SG13G2. The antenna reaches either the transmitter or the receiver through a single-pole double-throw switch whose shunt npn13G2 devices are used in reverse saturation behind lumped quarter-wave sections. A two-stage LNA follows: a common-emitter stage with emitter degeneration and a cascode that drives the next stage's 50 ohm input. A PTAT current-mirror bias with power-down and mode pins and the base-current drivers of the switch complete the core. Everything runs from one 1.5 V supply (plus or minus 5%) between -40 and 85 C.

```
                 TX o
                    =  0.6 pF DC block
           TXN  +---+---+  QT: 4 x npn13G2 Nx=10, C to GND, E to line, base from BT
                |  quarter-wave pi (TX arm)
   ANT o--||----J  10 kohm to GND
                |  quarter-wave pi (RX arm)
           RXN  +---+---+  QR: 4 x npn13G2 Nx=10, base from BR
                    |
        17.5 pH series, 91 pH shunt --> Q1 (2 x Nx=5, Le 10 pH) --> 30 pH coil from VF
            (VCC - 0.3 V) --> 0.86 pF --> Q2/Q3 cascode (2 x Nx=5 each) --> 108 pH to VCC,
            series rfcmim --> RFOUT o

   PD, TXEN --> swdrv --> BT, BR          PD, TXEN, MODE --> bias --> VB1, VB2
```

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

## Results at the typical corner

| Figure | Limit | tt | Unit |
|---|---|---|---|
| Full-gain gain at 73.5 GHz | at least 13 | 20.8 | dB |
| Full-gain noise figure at 73.5 GHz | at most 8 | 5.18 | dB |
| ANT return loss, worst 71 to 76 GHz | at least 7 | 15.5 | dB |
| Low-power gain at 73.5 GHz | at least 9 | 18.9 | dB |
| TX-to-ANT insertion loss | at most 2.5 | 1.6093 | dB |
| Settling after power-down release (worse mode) | at most 40 | 12.0 | ns |
| Settling after a TX-to-RX toggle (worse mode) | at most 40 | 7.88 | ns |
| DC power, full gain | at most 40 | 27.4 | mW |
| Lowest K, 1 to 150 GHz, full gain | above 1 | 14.9 |  |
| Lowest B, 1 to 150 GHz, full gain | above 0 | 0.036 |  |
| Lowest K, low power | above 1 | 16.4 |  |
| Lowest B, low power | above 0 | 0.035 |  |
| Tone gain at the end of the TX-to-RX transient | at least 13 | 20.6 | dB |
| Stage currents within 5% after release | at most 40 | 13.4 | ns |
| TX isolation while receiving (stretch) | at least 25 | 25.7 | dB |
| Input P1dB (stretch) | at least -20 | -16.4 | dBm |
| Peak V_CE, power-down release and assertion | at most 1.6 | 1.52 | V |
| Peak V_CE, TX-to-RX toggle | at most 1.6 | 1.51 | V |
| Peak V_CE at -16 dBm | at most 1.6 | 1.24 | V |
| Supply current in power-down | at most 50 | 2.21 | uA |
| Low-power over full-gain supply current | at most 0.85 | 0.682 |  |

Every figure in this section and the next is schematic, with the kit's wire-load estimates. No layout exists yet, so nothing is extracted. They come from one run of `.ci/run` (`make check`, which runs `signoff run signoff/hiltor.toml`) on a clean clone on 2026-12-22, and the tt column is at 1.5 V and 27 C. `make` repeats the tt column alone.

![S-parameters at tt](doc/sparams_tt.png)

![Settling at tt](doc/settling_tt.png)

The plots are drawn by `make plots` (`hiltor/plots.py`) from the tt runs of the same benches.

## Corners

The corners are tt, slow_hot (ss, wcs, 1.425 V, 85 C), slow_cold (ss, wcs, 1.425 V, -40 C) and fast_cold (ff, bcs, 1.575 V, -40 C).

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold | Unit |
|---|---|---|---|---|---|---|
| Full-gain gain at 73.5 GHz | at least 13 | 20.8 | 14.4 | 18.1 | 26.6 | dB |
| Full-gain noise figure at 73.5 GHz | at most 8 | 5.18 | 7.04 | 5.08 | 3.70 | dB |
| ANT return loss, worst 71 to 76 GHz | at least 7 | 15.5 | 15.9 | 15.2 | 13.6 | dB |
| Low-power gain at 73.5 GHz | at least 9 | 18.9 | 12.9 | 15.9 | 24.7 | dB |
| TX-to-ANT insertion loss | at most 2.5 | 1.6093 | 1.83 | 1.77 | 1.47 | dB |
| Settling after power-down release (worse mode) | at most 40 | 12.0 | 11.9 | 24.8 | 15.2 | ns |
| Settling after a TX-to-RX toggle (worse mode) | at most 40 | 7.88 | 8.21 | 11.3 | 7.69 | ns |
| DC power, full gain | at most 40 | 27.4 | tt only | tt only | tt only | mW |
| Lowest K, 1 to 150 GHz, full gain | above 1 | 14.9 | 24.1 | 16.0 | 10.4 |  |
| Lowest B, 1 to 150 GHz, full gain | above 0 | 0.036 | 0.042 | 0.042 | 0.029 |  |
| Lowest K, low power | above 1 | 16.4 | 26.3 | 19.0 | 11.1 |  |
| Lowest B, low power | above 0 | 0.035 | 0.041 | 0.041 | 0.029 |  |
| Tone gain at the end of the TX-to-RX transient | at least 13 | 20.6 | 14.2 | 17.8 | 26.3 | dB |
| Stage currents within 5% after release | at most 40 | 13.4 | 13.4 | 26.0 | 16.5 | ns |
| TX isolation while receiving (stretch) | at least 25 | 25.7 | 23.3 | 24.3 | 28.2 | dB |
| Input P1dB (stretch) | at least -20 | -16.4 | -5.89 | -16.9 | -19.4 | dBm |
| Peak V_CE, power-down release and assertion | at most 1.6 | 1.52 | 1.44 | 1.44 | 1.6015 | V |
| Peak V_CE, TX-to-RX toggle | at most 1.6 | 1.51 | 1.44 | 1.44 | 1.5917 | V |
| Peak V_CE at -16 dBm | at most 1.6 | 1.24 | 1.12 | 1.23 | 1.57 | V |
| Supply current in power-down | at most 50 | 2.21 | 16.0 | 6.12 | 0.128 | uA |
| Low-power over full-gain supply current | at most 0.85 | 0.682 | 0.679 | 0.681 | 0.687 |  |

In 20 fixed-seed mismatch samples at tt the full-gain gain lies between 20.13 and 21.12 dB and the noise figure between 5.07 and 5.63 dB. The untrimmed stage currents spread by 14.1% (sigma over mean) in both stages, from the kit's per-instance HBT area mismatch. Isolation misses its stretch goal at slow_hot and slow_cold. The peak V_CE of 1.6015 V at fast_cold misses the project's own 1.6 V row and is listed as open. The slow_hot P1dB is an extrapolation, because the gain there compresses by less than 1 dB at -16 dBm.

## Sign-off

The project needs the `signoff` command (the machine's tested sign-off tool), ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/hiltor.toml` judges every row of the specification at every corner. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. The project is at `SIGNOFF OPEN`: everything that fails is listed with its reason in `signoff/pending`, which CI prints. The open rows are `model_full` and `model_low` (no path model yet) and `vce_settle_pd`, whose peak of 1.6015 V at fast_cold, about 2 ns after power-down is asserted, misses 1.6 V. That list also holds every part of the specification not built yet (the path model, the source-match helper, the layout and its extraction, the datasheet, and the faults that need them).

The project's own rows sit in `signoff/hiltor.toml` beside the locked limits. They hold the check deck to the hand figures of one quarter-wave section, the peak V_CE of every HBT in the transients under 1.6 V, the supply current in power-down under 50 uA, and the low-power supply current under 0.85 of full gain's.

## Set-up and use

- `make` runs every bench at tt and prints the results table (`build/results_tt/spec/table.md`).
- `make check` runs the Python tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. It fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.
- `.ci/run` installs the Python packages of `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest) and runs `make check`. A whole run from a clean clone with an empty HOME took 623 s on this 8-core machine on 2026-12-22 (pytest 47 s, `signoff run` about 570 s). It has not been timed on 2 cores.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block (`spdt`, `swdrv`, `lna1`, `lna2`, `bias`), the lumped coil and quarter-wave models, and the top level `hiltor_fe.spice` |
| `benches/` | plain ngspice decks, one a bench, and `harness.inc` (supply through the package estimate, control pins through 500 ohm) |
| `hiltor/` | the measurement package: S-parameter figures through scikit-rf, spot noise figure, tone envelope, settling and compression |
| `tests/` | tests of the measurements and the check deck, the planted faults, and the inputs written for the tests (`tests/cases/`) |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `doc/` | the design review table and the design notes |

## Benches

Every RF port is terminated exactly once. In `.sp` the port source's own 50 ohm is the termination, in transients one 50 ohm source resistance at ANT and one 50 ohm load at RFOUT and TX, and in `.noise` the same with a noiseless source and RFOUT load. Transient gain is the transducer gain 20 log(2 |V_RFOUT| / |E|), fitted cycle by cycle. VCC comes through 0.5 nH and 0.3 ohm onto the on-chip decoupling.

| Bench | Analysis | Figures |
|---|---|---|
| `check` | one 50 ohm quarter-wave section, `.sp` and a transient | `s21_db`, `s11_db`, `tran_gain_db` |
| `sp_full` | 3-port `.sp`, 1 to 150 GHz, receive, full gain | `gain_db`, `rl_db`, `k_min`, `b_min`, `iso_db` |
| `sp_low` | the same in low power, and the supply current in both modes | `gain_db`, `k_min`, `b_min`, `supply_ratio` |
| `sp_tx` | `.sp` in transmit | `il_db` |
| `noise` | `.noise` at 73.5 GHz, source noise at 290 K | `nf_db` |
| `settle_pd` | PD released at 5 ns (full gain) and at 80 ns (low power), -40 dBm tone | `settle_ns`, `bias_ns`, `power_mw`, `pd_current_ua`, `vce_peak_v` |
| `settle_trx` | TXEN falls at 5 ns (full gain) and at 80 ns (low power), -40 dBm tone | `settle_ns`, `rx_gain_db`, `vce_peak_v` |
| `p1db` | one 60 ns transient, -40, -18 and -16 dBm for 20 ns each | `ip1db_dbm`, `vce_peak_v` |
| `mirror` | 10 ns transient, receive, full gain | `ic1_ma`, `ic2_ma` |

Each settle bench runs one 135 ns transient that holds two 60 ns windows, full gain from 0 to 60 ns and low power from 75 to 135 ns, with power-down (or transmit) held from 60 to 80 ns. One transient instead of two keeps the run to one fresh operating point, because ngspice forgives only the first self-heating NaN of a process (see `doc/notes.rst`). The settling reference is the small-signal gain and the operating currents of the same deck in the settled state. `settle_ns` runs from the control edge to the end of the last 73.5 GHz cycle more than 1 dB from that reference. It reads 60 ns when the last 5 ns lie more than 0.3 dB or 2% away, when the gain before the edge was less than 20 dB below the reference, or (power-down only) when the supply drew more than 50 uA before the release.

Note that `ip1db_dbm` is a linear interpolation of the compression at -18 and -16 dBm. Where both compress by less than 1 dB (slow_hot), the figure is an extrapolation. Isolation from extracted layouts will be optimistic, because Magic extracts no inductance.
