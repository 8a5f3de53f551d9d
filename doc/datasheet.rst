Hiltor datasheet (engineering draft)
====================================

Design
------

Hiltor is a 71 to 76 GHz receive front end for an E-band point-to-point
backhaul transceiver on IHP SG13G2. The antenna reaches either the transmit
buffer or the receiver through a single-pole double-throw switch. Its shunt
npn13G2 groups (four Nx=10 devices a side) are used in reverse saturation,
collector to ground and emitter to the line, behind lumped quarter-wave
sections. A two-stage LNA follows: a common-emitter stage with emitter
degeneration and a cascode that drives the next stage's 50 ohm input. A PTAT
current-mirror bias with power-down and mode pins, and the base-current
drivers of the switch, complete the core. The block runs from one supply of
1.425 to 1.575 V between -40 and 85 C.

The control decode is transistor-level inside ``swdrv`` and ``bias``. Hiltor
holds no synthesised logic, so no OpenROAD flow applies.

Every figure below is extracted, on the project's own extraction of the drawn
core, unless it is marked otherwise, and describes the core before it was
drawn for silicon (runs of commit a9d7c41 and earlier). That core had no
ground plane, its strap estimates were typed by hand and its ground returns
carried none, so these figures are optimistic. The core as now drawn, with
every route estimated from the drawing, reads about 5 dB less gain at tt and
misses the transmit-loss limit at the slow process corner, at either end of
the supply range: at slow_hot and slow_cold, which are at 1.425 V, and at the
same process, passives and temperatures at 1.575 V. The loss follows the HBT
corner, not the supply. Its figures are in the README until this datasheet is
rebuilt from its runs.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 50

   * - Pin
     - Kind
     - Function
   * - ANT
     - RF
     - antenna, 50 ohm, DC-blocked on chip
   * - TX
     - RF
     - from the transmit buffer, 50 ohm, DC-blocked on chip
   * - RFOUT
     - RF
     - to the next stage's 50 ohm input, DC-blocked on chip
   * - VCC, GND
     - supply
     - 1.425 to 1.575 V
   * - PD
     - CMOS in
     - 1 powers everything down
   * - TXEN
     - CMOS in
     - 1 transmit (ANT to TX), 0 receive
   * - MODE
     - CMOS in
     - 1 full gain, 0 low power

The control inputs swing between GND and VCC. The testbenches drive them
through 500 ohm with 100 ps edges.

.. list-table:: States
   :header-rows: 1

   * - PD
     - TXEN
     - MODE
     - State
     - Switch
     - LNA
   * - 0
     - 0
     - 1
     - receive, full gain
     - ANT to LNA
     - full bias
   * - 0
     - 0
     - 0
     - receive, low power
     - ANT to LNA
     - low bias
   * - 0
     - 1
     - x
     - transmit
     - ANT to TX, LNA input shorted
     - off, bias reference on
   * - 1
     - x
     - x
     - power-down
     - both groups off
     - off

Electrical characteristics
--------------------------

The corners are tt (1.5 V, 27 C), slow_hot (ss, wcs passives and HBT,
1.425 V, 85 C), slow_cold (ss, wcs, 1.425 V, -40 C) and fast_cold (ff, bcs,
1.575 V, -40 C). The limits are the specification's, and the rows marked
(stretch) gate nothing. The last column names the runs, listed under the
table.

.. list-table::
   :header-rows: 1
   :widths: 34 10 8 8 8 8 6 6

   * - Figure
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - Unit
     - Run
   * - Full-gain gain at 73.5 GHz
     - at least 13
     - 23
     - 16.7
     - 20.3
     - 28.3
     - dB
     - CI
   * - Lowest full-gain gain, 71 to 76 GHz
     -
     - 21.7
     - 15.1
     - 18.9
     - 27.2
     - dB
     - CI
   * - Full-gain noise figure at 73.5 GHz
     - at most 8
     - 5.42
     - 6.98
     - 5.24
     - 4.05
     - dB
     - CI
   * - ANT return loss, worst 71 to 76 GHz
     - at least 7
     - 11.9
     - 14.1
     - 13
     - 9.81
     - dB
     - CI
   * - RFOUT return loss, worst 71 to 76 GHz
     -
     - 11.5
     - 7.96
     - 10.7
     - 7.64
     - dB
     - CI
   * - Low-power gain at 73.5 GHz
     - at least 9
     - 21.4
     - 15.5
     - 18.3
     - 26.8
     - dB
     - CI
   * - TX-to-ANT insertion loss at 73.5 GHz
     - at most 2.5
     - 2.06
     - 2.32
     - 2.24
     - 1.87
     - dB
     - CI
   * - TX isolated from ANT while receiving (stretch)
     - at least 25
     - 23
     - 21.5
     - 22.1
     - 24.8
     - dB
     - CI
   * - Lowest K, 1 to 150 GHz, full gain
     - above 1
     - 8.52
     - 12.4
     - 8.45
     - 5.58
     -
     - CI
   * - Lowest B, 1 to 150 GHz, full gain
     - above 0
     - 0.0977
     - 0.11
     - 0.0996
     - 0.0935
     -
     - CI
   * - Lowest K, low power
     - above 1
     - 7.95
     - 12.6
     - 8.65
     - 4.45
     -
     - CI
   * - Lowest B, low power
     - above 0
     - 0.0977
     - 0.107
     - 0.0999
     - 0.0942
     -
     - CI
   * - Input P1dB, full gain (stretch)
     - at least -20
     - -23.6
     - -18.8
     - -19.3
     - -26.7
     - dBm
     - CI
   * - Settling after power-down release (worse mode)
     - at most 40
     - 8.44
     - 9.31
     - 13.7
     - 8.56
     - ns
     - CI
   * - Settling after a TX-to-RX toggle (worse mode)
     - at most 40
     - 5.12
     - 5.59
     - 7.19
     - 4.65
     - ns
     - CI
   * - Stage currents within 5% after release
     - at most 40
     - 10.3
     - 10.8
     - 15.3
     - 11.3
     - ns
     - CI
   * - Tone gain at the end of the TX-to-RX transient
     - at least 13
     - 22.8
     - 16.4
     - 20
     - 28.1
     - dB
     - CI
   * - Stage currents within 5% after a 1 us supply ramp
     - at most 500
     - 0
     - 0
     - 0
     - 0
     - ns
     - CI
   * - DC power, full gain
     - at most 40
     - 27.5
     - 26.5
     - 18
     - 26
     - mW
     - CI
   * - Supply current in power-down (17 ns after assertion)
     - at most 50
     - 0.279
     - 3.16
     - 0.713
     - 0.0861
     - uA
     - CI
   * - Low-power over full-gain supply current
     - at most 0.85
     - 0.682
     - 0.679
     - 0.681
     - 0.687
     -
     - CI
   * - Peak V_CE, power-down release and assertion
     - at most 1.6
     - 1.516
     - 1.436
     - 1.438
     - 1.596
     - V
     - CI
   * - Peak V_CE, TX-to-RX toggle
     - at most 1.6
     - 1.51
     - 1.432
     - 1.432
     - 1.589
     - V
     - CI
   * - Peak V_CE up to -16 dBm at ANT
     - at most 1.6
     - 1.386
     - 1.16
     - 1.346
     - 1.537
     - V
     - CI

Run CI is the clean-clone ``.ci/run`` of commit 35d31a5 on 2026-12-22:
the ``signoff run signoff/hiltor.toml`` inside ``make check``, with each
figure read from its bench's post log. It is the run that the README's
tables quote, so the two agree. The power-down current is taken 17 ns after
PD is asserted, while the bias is still decaying (see Supply current).

Main curves
-----------

.. figure:: ds_sparams_tt.png

   ANT to RFOUT S-parameters at tt in both receive modes (run A, ``make
   touchstone``, the same benches as run CI on the same core). The gain
   peaks at 69.5 GHz, below the band, and stays flat within it.

.. figure:: ds_rfout_return_loss.png

   RFOUT return loss at full gain at every corner (run A).

.. figure:: ds_settle_pd_tt.png

   Tone gain after power-down release at tt, full gain and low power (run C,
   ``signoff sim signoff/hiltor.toml settle_pd --corner tt`` into
   ``build/datasheet/settle_pd_tt``).

.. figure:: ds_settle_trx_tt.png

   Tone gain after a transmit-to-receive toggle at tt, both modes (run C,
   the same for ``settle_trx``).

.. figure:: ds_tx_power.png

   TX-to-ANT loss and the switch's peak V_CE against input power in transmit
   (run T, below).

No bench gives the noise figure against frequency. The ``noise`` bench
computes the spot noise figure at 73.5 GHz only, so the table holds that
figure and no curve is drawn.

The curves are drawn by ``make datasheet-plots`` (``python3 -m
hiltor.datasheet_plots --runs build --out doc``), which takes the newest
finished run of each bench and corner under ``build/`` and names it in each
title.

Integration
-----------

RFOUT match
~~~~~~~~~~~

RFOUT is matched to 10.7 to 11.5 dB at tt and slow_cold, but only to
7.96 dB at slow_hot and 7.64 dB at fast_cold (run A). The next stage must
tolerate an S22 of about -7.6 dB, and no project row holds this figure yet.
Touchstone files of every corner and state (full gain, low power, transmit,
ports ANT, RFOUT and TX) are written to ``build/touchstone/`` by ``make
touchstone``. Each one names its corner, its state and "extracted core,
capacitance only" in its comment lines.

Transmit power handling
~~~~~~~~~~~~~~~~~~~~~~~

The ``tx_power`` testbench holds the block in transmit (TXEN 1, PD 0) and
drives a 73.5 GHz tone into TX from 50 ohm, with ANT and RFOUT in 50 ohm. The
tone steps through -10, 0, 5, 8, 10, 13, 15, 17 and 19 dBm of available power
for 4 ns each, and every figure is taken over a level's last 2 ns. The
rectified base current of the off QT group is the whole-cycle mean of its
four device currents.

.. list-table:: TX-to-ANT loss (dB) against available input power (run T)
   :header-rows: 1

   * - Corner
     - -10 dBm
     - 0 dBm
     - 10 dBm
     - 13 dBm
     - 15 dBm
     - 17 dBm
     - 19 dBm
   * - tt
     - 2.15
     - 2.15
     - 2.16
     - 2.17
     - 2.19
     - 2.40
     - 2.99
   * - slow_hot
     - 2.43
     - 2.43
     - 2.45
     - 2.48
     - 2.54
     - 2.81
     - 3.33
   * - slow_cold
     - 2.36
     - 2.36
     - 2.38
     - 2.40
     - 2.44
     - 2.61
     - 3.03
   * - fast_cold
     - 1.95
     - 1.95
     - 1.95
     - 1.96
     - 1.96
     - 2.06
     - 2.70

.. list-table:: Switch limits in transmit (run T)
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - Unit
   * - Peak V_CE of the off QT group at 13 dBm
     - 1.21
     - 1.19
     - 1.19
     - 1.22
     - V
   * - Peak V_CE of the off QT group at 15 dBm
     - 1.48
     - 1.47
     - 1.47
     - 1.49
     - V
   * - Input level at which the off group's V_CE reaches vce_max (1.6 V)
     - 15.8
     - 15.9
     - 15.8
     - 15.7
     - dBm
   * - Peak forward V_BE of the off group at 15 dBm
     - 0.67
     - 0.65
     - 0.64
     - 0.71
     - V
   * - Input level at which the off group draws 1 uA of base current
     - 16.9
     - 15.6
     - 18.4
     - above 19
     - dBm

The off group's base-emitter junction conducts in negative swings from about
+16 dBm at slow_hot, +17 dBm at tt and +18 dBm at slow_cold, and not up to
+19 dBm at fast_cold (where the mean base current reverses to -2.9 uA at
+19 dBm). It does not turn on near +10 dBm. The base floats behind its 1.9 kohm resistor, so
the base follows about half the emitter swing and the junction sees only
0.39 V at +10 dBm. The off group's V_CE reaches the 1.6 V vce_max of the
npn13G2 near +15.7 dBm at every corner run, and the on QR group's V_CE stays
under 0.17 V up to +15 dBm.

This datasheet gives no TX input rating, and the specification sets no
transmit level. In transmit (PD 0, TXEN 1) stage one is off: the bias clamps
Q1's base to ground, and its collector sits at VCC through the feed resistor,
which carries no current, so Q1 already has the whole supply across it. The
TX tone that leaks past the on QR group adds to that. With the tone into TX
as above, on the extracted core of commit ad3bab5, TX leakage was seen to
take Q1's V_CE above 1.6 V from below +10 dBm at the fast corners, both in
the transient and as Q1's DC V_CE plus the small-signal swing from TX. The
``tx_power`` bench saves only the switch's nodes, so run T does not print
Q1, and the tables above hold no figure of it.

Run T reads the small-signal loss 0.08 dB (fast_cold) to 0.13 dB
(slow_cold) above the ``.sp`` figure of run A. The gap is not a step error.
The transient of the reverse-saturated switch does not converge as the step
shrinks: on one npn13G2 Nx=10 shunt on a 50 ohm line, the gap to ``.ac``
grows each time the largest step is halved. The switch's small-signal
figures are therefore taken from ``.sp``, as the specification has them. The
losses in the table above come from the same transient at a 0.35 ps step, so
they are not converged either.

Run T is ``make txpower TXPOWER_CORNERS="tt slow_hot slow_cold fast_cold"``.
It assembles each deck from the one that signoff writes for ``sp_tx`` at the
same corner and runs it in ``build/txpower/spec/tx_power/CORNER``. It is not
part of ``signoff/hiltor.toml`` and runs outside CI.

Supply current
~~~~~~~~~~~~~~

The ``supply`` testbench computes the operating point in each state in turn,
with no signal and every RF port in 50 ohm (``make supply``, run S, in
``build/supply/spec/supply/CORNER``). The receive currents agree with those
that ``sp_low`` prints (run A) to four digits.

.. list-table:: Supply current (run S)
   :header-rows: 1

   * - State
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - Unit
   * - Full gain
     - 18.19
     - 18.53
     - 12.47
     - 16.34
     - mA
   * - Low power
     - 12.40
     - 12.59
     - 8.49
     - 11.22
     - mA
   * - Transmit
     - 1.28
     - 1.17
     - 0.92
     - 1.38
     - mA
   * - Power-down, static
     - 0.13
     - 1.12
     - 0.08
     - 0.09
     - nA

The transient of run T draws more in transmit than the operating point
(1.35 mA at tt, 1.22 mA at slow_hot, 0.99 mA at slow_cold and 1.48 mA at
fast_cold, at -10 dBm),
and rises by under 0.02 mA up to +15 dBm. The power-down row of the
electrical table is taken 17 ns after PD is asserted and is dominated by the
decay of the bias, so the static figure here is the leakage that remains.

Control timing
~~~~~~~~~~~~~~

Settling runs from the control edge to the end of the last 73.5 GHz cycle
whose gain lies more than 1 dB from the small-signal gain of the settled
state. The worst figures are 13.7 ns after power-down release and 7.19 ns
after a TX-to-RX toggle, both at slow_cold (run CI). The stage
currents reach 5% of their settled values within 15.3 ns of release at
slow_cold (run CI). The RF path is valid after 40 ns from either edge at every corner,
and no sequencing between PD, TXEN and MODE is required.

Bias mirror spread
~~~~~~~~~~~~~~~~~~

The stage currents are untrimmed, and the spread comes from the kit's
per-instance HBT area mismatch of 10% at one sigma. On the core as now
drawn, mismatch samples at slow_hot were seen below the specification's
13 dB of full-gain gain. No row holds this, because the specification's
mismatch row is at the typical corner, where every sample meets it.

.. list-table:: Mismatch, 20 fixed-seed samples on the core as now drawn, extracted (run M)
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - Unit
   * - Full-gain gain at 73.5 GHz, lowest
     - 18.04
     - 12.37
     - 15.50
     - dB
   * - Full-gain gain at 73.5 GHz, mean
     - 18.93
     - 13.20
     - 16.39
     - dB
   * - Full-gain gain at 73.5 GHz, highest
     - 19.71
     - 14.00
     - 17.23
     - dB
   * - Full-gain gain at 73.5 GHz, sigma
     - 0.49
     - 0.36
     - 0.55
     - dB
   * - Samples under 13 dB
     - 0
     - 6
     - 0
     -
   * - Stage-one current (``mirror``), lowest to highest
     - 3.67 to 6.57
     -
     -
     - mA
   * - Stage-two current (``mirror``), lowest to highest
     - 7.45 to 12.25
     -
     -
     - mA
   * - Stage currents, sigma over mean (stage one, stage two)
     - 12.5, 15.2
     -
     -
     - %

Run M is ``signoff sim signoff/hiltor.toml sp_full --corner slow_hot
--samples 20``, the same at slow_cold, and ``signoff sim
signoff/hiltor.toml sp_full mirror --corner tt --samples 20``, on the
extracted core of commit ad3bab5 on 2026-12-23. Every sample converged. The
``mirror`` bench runs at tt only.

Before the core was drawn for silicon (run CI of a9d7c41, and the same
commands at slow_hot and slow_cold) the full-gain gain lay between 22.25 and
23.98 dB at tt, 15.35 and 17.59 dB at slow_hot and 19.48 and 21.31 dB at
slow_cold, and stage one ran 3.75 to 6.76 mA and stage two 7.59 to 12.58 mA.

Path model
----------

``hiltor/model.py`` cascades four blocks at 73.5 GHz (switch, input match,
stage one, stage two), each a two-port in admittance form whose source is
the output admittance of the blocks ahead of it. The gain is the product of
the available gains of the first three blocks and the transducer gain of
stage two into 50 ohm, the noise factor follows Friis, and the input
compression point adds the stages' own points referred to the input. The
``model`` bench of ``signoff/hiltor.toml`` measures the blocks on the flat
extracted core at every corner, with test currents at ant, rxn, lna_in, q1c
and the output, and splits the noise by ngspice's per-device contributions.
Every block is measured on the same netlist as the whole path, so the
model's small-signal gain agrees with the transistors' to within 0.003 dB
(``signoff sim signoff/hiltor.toml model`` at each corner, rows
``model_full`` and ``model_low``). That agreement shows that the
cuts and the cascade are consistent, not that the model predicts anything
the transistors do not.

.. figure:: ds_compression.png

   Gain against input power at tt, the model's curve against the whole-path
   tone at three levels (``make compression``, build/model/compression).

The model is about 1 dB pessimistic in compression. It places input P1dB at
-24.8 dBm in full gain and -22.5 dBm in low power at tt, where the p1db
bench interpolates -23.6 dBm in full gain. Its stages are modelled as
order-1 Rapp limiters fitted to 1 ns tone steps.

.. figure:: ds_temperature.png

   Full-gain gain and noise figure from -40 to 85 C at each process corner,
   model and transistor spot points (``make temperature``,
   build/model/temperature).

Over 48 points (four corners, six temperatures, two modes) the model's gain
lies within 0.002 dB of the transistors' and its noise figure within
0.01 dB. At tt the full-gain gain falls from 24.3 dB at -40 C to 21.5 dB at
85 C, and at ss with wcs passives and 1.425 V from 20.3 dB to 16.7 dB.
slow_hot and slow_cold give the same rows, because the sweep replaces the
only setting in which they differ.

The settling constants are a first cut. The thermal time constant of the
stage HBTs reads 5.0 ns at tt, but the model's current-settling estimate
(3.0 ns at tt) falls well short of the 10.3 ns that the settle_pd transient
shows, so settling is taken from the transients, not from the model.

Source-match circles
--------------------

.. figure:: source_match_tt.png

   Available-gain and noise circles on stage one's source plane at
   73.5 GHz, tt (``python3 -m hiltor.source_match``, from the noise bench's
   netlist, extracted, capacitance only).

Stage one's two-port runs from lna_in to q1c with stage two's input and the
interstage coil at its output, because the extracted core joins them on one
net. Its noise parameters come from a least-squares fit of eight ``.noise``
runs at known source impedances.

.. list-table:: Stage one at 73.5 GHz, tt
   :header-rows: 1

   * - Figure
     - Value
   * - S11, S21
     - 0.669 at -147.5 deg, 4.18 dB
   * - MAG (K = 1.36)
     - 7.65 dB
   * - Fmin, Rn
     - 2.58 dB, 20.8 ohm
   * - Gamma_opt
     - 0.539 at 110.2 deg (21.3 + j30.4 ohm)
   * - Source from the switch and input match
     - 13.7 + j14.4 ohm
   * - Available gain and NF there
     - 7.34 dB, 3.34 dB

The source sits between the gain optimum and the noise optimum, 0.32 dB
below MAG and 0.77 dB above Fmin. The match favours gain and the fast_cold
return loss, which is why ``stage1_noise`` misses at slow_hot.
