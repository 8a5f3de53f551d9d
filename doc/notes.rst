Design notes
============

Each failure met while building Hiltor, with its cause and its fix. Figures
are schematic, from ``signoff sim`` or from plain ngspice decks of the same
circuits.

Switch and drivers
------------------

- The first base-drive PMOS (6 um) passed only 0.15 mA. The HV PMOS gives
  about 30 uA/um at 1.5 V, so the switch is now 100 um wide and drops about
  0.11 V at 0.9 mA.
- With 2 mA of drive, only about 600 ohm fit in each base, and the off QR
  group then cost 0.49 dB. We run about 0.9 mA with 1.9 kohm per base
  instead. R_on hardly depends on the base current (9.2 ohm a device at
  0.8 mA against 11.4 ohm at 0.1 mA), so the drive budget of 2 mA is not
  used. A base choke would let the drive rise without the loss.
- The PMOS drain capacitance grounded the off base line at RF. The source
  resistor now sits between the PMOS drain and the base line.
- Minimum-size HV gates and a 2 um pull-down took 1.95 ns to switch. Larger
  buffers and an 8 um pull-down give 1.36 ns.
- A longer junction resistor raised the loss through its own capacitance,
  so it stays at about 10 kohm.
- At slow_cold the power-down transient stopped at its first time point on
  a shunt HBT, whose self-heating node went NaN at zero current. The shunt
  devices dissipate under 0.2 mW each in any state (under 0.3 K), so their
  self-heating is switched off with the kit's ``selft=0``.

LNA
---

- With Le = 30 pH at 5.5 mA, Q1's MAG was only 6.9 dB. Le is now 10 pH,
  little more than a ground strap, and the real part of the input comes
  from the 91 pH shunt coil.
- An optimisation used a 1.18 nH shunt coil for its end capacitance, though
  it self-resonates near 27 GHz. It was replaced by the 91 pH shunt coil and
  a 17.5 pH series coil.
- The bare cascode had K of -0.05 at 73.5 GHz, even with an ideal Q3 base
  bypass. A 300 ohm load from the output to VCC brings the stage K to about
  2.
- The smallest series rfcmim (about 80 fF) cannot bring the 200 ohm output
  to 50 ohm, so S22 is about -4 dB. It is no row of the specification, but
  the next stage sees it.
- At fast_cold the turn-on of the Q2 base pushed charge through the
  interstage DC block into Q1's collector and its 56 ohm feed, so V_CE1
  reached 1.62 V. A 1.5 kohm bleed from the feed node to ground kept it
  under 1.6 V but drew 1 mA in power-down, which failed ``pd_leakage``. It
  was removed, and 2 pF on VB2 slows the Q2 base step instead (peak V_CE1
  1.59 V).

Bias
----

- With the leg-switch wells at VCC, the body effect dropped 0.28 V and
  starved the legs at low supply. Each switch now sits in a well tied to its
  source, and the supply coefficient fell from 3.9% to 2.7%.
- A weak decode delayed the transmit-to-receive recovery by 2.2 ns. A
  tapered buffer chain brings the edge-to-current delay to about 1 ns.
- Switching the legs on pulled charge out of the master gate. The master
  now runs at six times the core current, and the Ic2 recovery fell from
  6.2 ns to 3.9 ns.
- The kick ended late, so start-up took 8 to 10 ns with large current
  spikes. A four times larger sense copy gives 3.2 ns.
- The sense node was not cleared in power-down, which weakened the kick. An
  NMOS clears it now.
- Clamps and leg switches released together pulled VB to -0.5 V. The clamps
  now let go two gate delays later. A dip of about -0.3 V remains.
- The PTAT core's QB collector (pg) was held at VCC in power-down and was
  lifted by the kick through QB's C_bc and XP1's C_gd at release. Its V_CE
  peaked at 1.64 V at tt and 1.73 V at fast_cold, with almost no collector
  current. Three attempts:

  1. 0.15 pF from pg to VCC, run on the whole circuit at tt and fast_cold
     (16 ns release transients). It held pg down, but the core then sagged
     after the kick and started again only on a second kick. Removed.
  Attempts 2 and 3 ran on the bias with stage stand-ins (2 pF on VB2) at
  tt, slow_hot, slow_cold and fast_cold in both modes.

  2. The pg hold (2 um) is now released by sense, at the end of the kick,
     instead of by PD. Peak V_CE 1.57 V at tt, still 1.65 V at fast_cold.
  3. A wider hold: 4 um gave 1.61 V at fast_cold, 5 um 1.597 V, 6 um
     1.586 V, and 8 um again sagged after the kick. The Ic2 start-up grows
     with the width (15 ns after release at slow_cold for 5 um, 19 ns for
     6 um). In the whole circuit 5 um read 1.603 V at fast_cold, because
     VCC rings a little above its nominal level, so 6 um is kept.

  The first measurement of the row looked only at the two 60 ns windows
  and missed the assertion of power-down at 60 ns. Over the whole record
  QB reaches 1.6015 V at fast_cold about 2 ns after that edge, as pg is
  pulled to VCC while nb and the QB emitter are pulled down. A larger VCC
  decoupling capacitor (8.4 pF instead of 2.4 pF) read 1.6024 V, so it
  was not kept. ``vce_settle_pd`` stays open at fast_cold.

Whole circuit
-------------

- The operating point of the whole circuit was chaotic at slow_hot. A
  different option, a removed block or one device without self-heating each
  flipped it between converging and failing. The cause is in ngspice's
  temperature limiter: an npn13G2 with self-heating at zero power feeds it
  NaN, and it replaces only the first NaN of a process with zero. Every
  later NaN stops the analysis, and every fallback after it fails. Four
  measures together hold it at every corner:

  - ``noopiter``, so the operating point starts with gmin stepping;
  - a nodeset of 1 K on every self-heated HBT's thermal node, and one near
    the bias core's on state (both in ``benches/harness.inc``);
  - no ``reset`` between analyses (MODE is changed with ``alter``) and no
    operating point after a transient, since both brought the NaN back;
  - one transient for both modes in the settle benches, full gain in 0 to
    60 ns and low power in 75 to 135 ns with power-down or transmit held
    from 60 to 80 ns, instead of one transient a mode.

  Without ``noopiter``, plain Newton iteration once settled at slow_cold on
  a state with the bias core dead (1.3 uA from the supply). The transient
  release from power-down starts the core at every corner, but a DC
  solution with a dead core exists there, which the start-up design should
  rule out. It is kept as an open point of the bias.

  The transient operating point with a supply ramp (``optran``) also
  converged, but later analyses in the same run then saw a dead supply, so
  it is not used.
- ``bias_ns`` read 60 ns though both stage currents had settled. The -40
  dBm tone puts a 73.5 GHz ripple on the collector currents that exceeds
  the 5% band, so the currents are now averaged over each cycle before they
  are compared.

Benches
-------

- The check deck lost its S-parameters. A ``.save`` line in the netlist
  limits every analysis, and ``sp`` then kept no ``S_i_j`` vectors. The save
  list is now given by the ``save`` command in ``.control`` just before the
  transient.
- The lumped line and coil models stopped with ``Formula() error``. ngspice
  does not know ``pi`` inside a subcircuit's default parameters, so the
  models carry 2 pi times 73.5 GHz as a number.
- The settle decks wrote no files in their second mode. In ngspice's control
  language ``$mode.txt`` reads as a variable named ``mode.txt``, and ``if``
  compares vectors, not strings. Names are built with
  ``set name = op_{$mode}.txt``, and the loop switches MODE after each pass
  instead of testing the name.
- With ``method=gear`` at a 0.7 ps step, one quarter-wave section read
  -0.67 dB in a transient against -0.56 dB in S-parameters. The benches keep
  the default trapezoidal method, which reads -0.566 dB.
- The first planted circuit fault (Le typed as 100 pH) moved the DC
  solution, and its operating point failed at slow_hot, so signoff counted
  no catch. It was replaced by the input-match series coil typed as 175 pH,
  which leaves the DC solution alone and fails ``s11`` at tt and fast_cold.
- A nodeset on a node that does not exist is ignored with a warning, unless
  its value is an expression, which ngspice refuses as a syntax error. The
  harness sets each bias node by its schematic and its extracted name, so
  those values are plain numbers.
- On the tuned output network the settle decks read the -40 dBm tone
  0.33 dB under the small-signal gain at tt with TMAX 0.7 ps (0.18 dB at
  0.35 ps, in a 6 ns run of the settled state), so every settle run read
  60 ns on the 0.3 dB tail check. The settle decks now step at 0.35 ps.

Drawn core
----------

Figures in this section are extracted (capacitance only, strap inductance
from the estimates in ``cells/hiltor_fe.spice``), from ``signoff sim`` runs
of ``signoff/hiltor.toml`` unless a schematic run is named.

- Magic's netlist of the core holds 338 MOS devices (one per finger), 28
  HBTs with the two Nx=5 halves of Q1, Q2 and Q3 merged into Nx=10, and the
  switch HBTs without selft=0. On it the noise bench's operating point
  failed at slow_cold, and one ``settle_pd`` run at slow_cold took 23.8 min.
  The project's own extraction (``hiltor/extraction.py``, through
  ``extracted = "path"``) keeps the schematic's devices on the drawn
  connectivity with every wiring capacitor that Magic extracted. Each MOS is
  one device with its fingers' junction areas summed and ``pre_layout=0``,
  and every HBT is its own instance with its own name, so the thermal
  nodesets reach it. The same run took 11.8 min and every operating point
  converged.
- In power-down the four bias leg nodes (d1a, d1b, d2a, d2b) sat between a
  leg PMOS and a leg switch that are both off, and at slow_cold the
  operating point fell back to a transient one (a schematic run with PD
  high). A 1 Gohm resistor from those nodes alone cured it in a trial, so
  four minimum PMOS now hold them at VCC in power-down, and the power-down
  operating point converges by gmin stepping at all four corners.
- The first extracted core read 12.9 dB of gain, 8.49 dB of noise figure
  and 2.47 dB of transmit loss at slow_hot. The arms carry about 70 fF (TX)
  and 63 fF (RX) at their device ends once drawn, against the 43 fF that a
  50 ohm section allows, and the interstage that had centred the schematic
  gain left Q2 far from its noise optimum. The arms now run at 37 and 36
  ohm with the drawn capacitance as their device-end capacitor, the
  interstage coil is 35 pH (tuned below the band), the output has a shunt
  and a series coil, the stage-two DC block is 0.15 pF, its damping load
  450 ohm, and the stage-one DC block 0.33 pF. slow_hot then reads 17.3 dB,
  6.97 dB and 2.32 dB.
- The first retune met the antenna return loss at tt and slow_hot but read
  5.5 dB at fast_cold, where the higher gain of Q1 pulls its input through
  C_bc. The retune was repeated with fast_cold in its goal, which moved the
  gain peak at tt from 72.5 GHz to 69.5 GHz.
- After the layout of the bias, its start-up at slow_cold took about 27 ns
  from the release of PD to the stage currents within 5% (a 45 ns run
  without the tone), because the core sagged after the kick and latched
  only slowly. Trials on the extracted netlist, each one such run: a sense
  copy of 10 um (23.8 ns), a pg hold of 4 um (22.0 ns), a sense pull-down
  eight times stronger (17.1 ns, but with a stronger one the kick stayed on
  and the currents doubled), a kick twice as wide (22.4 ns), a sense copy
  of 5 um with a 2 um hold (13.4 ns) and with a 4 um hold (16.4 ns). The
  sense copy is now 5 um and the hold 4 um, because the hold width also
  sets the QB V_CE peak after release (see the bias attempts above).
- The first interstage, output and stage-two DC block sizes moved the
  ``stage1_gain`` row of ``signoff/leaves.toml`` out of reach: its 8 dB
  limit came from the budget's 11 dB for stage one, while the circuit
  splits about 7 dB and 15 dB between the stages. That row was replaced by
  ``stage1_noise`` on the stage-one noise figure (2.9 dB budget).
- Mismatch at the slow corners: ``signoff sim signoff/hiltor.toml sp_full
  --corner slow_hot`` and ``--corner slow_cold`` ran 20 fixed-seed samples
  each on the extracted core, and every sample converged. Full-gain gain
  lay between 16.15 and 17.82 dB at slow_hot and between 18.67 and 21.38 dB
  at slow_cold. After Q3's collector feed and the slower clamps the same
  runs read 15.35 to 17.59 dB and 19.48 to 21.31 dB, again with every
  sample converged.
- The retune raised the gain, and three V_CE rows missed on the extracted
  core: Q3 reached 1.72 V at -16 dBm at tt and 1.91 V at fast_cold, since
  -16 dBm lay past the new P1dB of -20.7 dBm; Q1 reached 1.6036 V at
  fast_cold about 1.6 ns after transmit was asserted; and the settle_pd
  record read 1.6073 V at fast_cold after power-down was asserted.
- ``vce_settle_trx``, attempt 1 (closed it). A tone-free copy of the
  settle_trx deck at fast_cold, run to 64 ns on the extracted core, showed
  VCC itself rising to 1.6105 V at 61.6 ns: the clamp gate rose within
  0.2 ns, both stage currents fell from 17 mA to 1.5 mA in about 0.5 ns,
  and the 0.5 nH package coil lifted VCC by 36 mV, with Q1's collector
  (off, at VCC through its feed) on top of it. A smaller damping resistor
  on the decoupling did not help (16, 11 and 8 ohm read 1.6029 to
  1.6035 V); weaker clamps (1 um) read 1.588 V but hold the bases less
  firmly. The clamp gate's pull-up PMOS went from 4 um to 0.5 um instead,
  so the clamps close over about 1 ns while they still let go as fast as
  before: 1.5757 V in the tone-free copy. With the tone, ``signoff sim
  signoff/hiltor.toml settle_trx --corner fast_cold`` reads 1.5895 V (now
  Q1 at the low-power release, 81 ns) and ``settle_pd`` 1.5962 V (Q1 at
  the full-gain release, 7.9 ns), so this repair also closed
  ``vce_settle_pd``, which its three earlier attempts had left open.
  Settling is unchanged (4.65 ns and 8.56 ns at fast_cold).
- ``vce_p1db``, attempt 1 (closed it). In the -22 to -13 dBm levels at
  fast_cold Q3's collector swung from about 0.5 V to 2.7 V around VCC: the
  swing clips when Q3 saturates at the bottom, and the top then reaches
  about twice the DC V_CE, which with the coil at VCC is V_BE3 (0.9 V
  cold). The output coil now returns to vfo, a decoupled node fed from VCC
  through 22 ohm (two 14 um rfcmims, drawn right of stage two), 0.2 V
  below VCC. Trials with the feed in the coil deck at fast_cold: 28 ohm
  read 1.469 V, 19 ohm 1.603 V, 22 ohm 1.538 V. On the extracted core with
  the feed drawn, ``signoff sim signoff/hiltor.toml p1db`` reads 1.386 V
  at tt, 1.160 V at slow_hot, 1.346 V at slow_cold and 1.537 V at
  fast_cold. The cost is compression: P1dB moves from -20.7 to -23.6 dBm
  at tt (-18.8 dBm at slow_hot, -19.3 dBm at slow_cold, -26.7 dBm at
  fast_cold), so the p1db bench now steps -28, -25, -22, -19, -16 and
  -13 dBm and brackets 1 dB of compression at every corner. Small-signal
  gain fell by 0.2 dB at tt; K stays above 5.5 (sp_full at tt and
  fast_cold). The 1.6 V row bounds the clipped swing to about
  (1.6 + V_CE,sat) / 2 - V_CE,sat, near 0.7 V, so a higher P1dB needs more
  stage-two current into a lower load rather than more headroom.
- The leaf rows ``switch_rx_loss`` and ``stage1_noise`` missed at slow_hot
  (2.04 dB and 4.46 dB) because both block benches met at a 50 ohm plane
  that the core does not have. The switch bench took the transducer loss
  into 50 ohm, which counts the mismatch of the 36 ohm arm against a load
  it never sees, while the budget row is the arm's noise-figure share,
  which is its available loss. ``blk_switch`` now prints the available
  loss as ``rx_loss_db`` (1.62 dB at slow_hot, 1.46 dB at tt, 1.33 dB at
  fast_cold, extracted spdt) and keeps the 50 ohm figure as
  ``rx_loss_50_db`` (2.04, 1.81 and 1.63 dB). ``blk_stage1`` now feeds the
  open copy from the receive arm's output impedance, worked out in the same
  deck (28 - j9 ohm at slow_hot), and refers ``f1_db`` and ``g1_db`` to it.
  F1 then reads 4.36 dB at slow_hot, 3.37 dB at tt and 2.40 dB at fast_cold
  (``signoff sim signoff/leaves.toml blk_stage1 blk_switch``, extracted
  leaves), so ``stage1_noise`` still misses at slow_hot. This is its first
  recorded attempt. The input match was placed for the fast_cold return
  loss and a flat gain rather than for F1, and the core's ``nf_full``
  keeps 1.03 dB of margin at slow_hot.
- The power-up ramp stopped at slow_hot with a timestep too small on a
  switch HBT at 0.61 us, as VCC passed about 0.9 V. The power-up deck now
  integrates with Gear's method, which it can, because it carries no tone.

Core drawn for silicon
----------------------

Figures in this section are extracted (capacitance only, with the strap
estimates that ``make gds`` generates into ``cells/straps.spice``), from
``signoff sim`` runs of ``signoff/hiltor.toml`` at slow_hot unless another
corner is named, on the commit named in each item.

- The coil model's Q-15 loss was a series resistor, so it also dropped at DC.
  The loss now sits in a resistor across a part of the winding that shorts at
  DC, and the coil shows at DC only its metal (``rdc``, 5 mohm per pH by
  default). On the core as it stood (d276ce6), the short benches moved by under 0.15 dB
  at every corner and the V_CE peaks at fast_cold stayed at 1.5959 V
  (settle_pd) and 1.5895 V (settle_trx).
- Once the RF row had its plane, its own-pin returns and every route
  estimated from the drawing, slow_hot read 11.1 dB of gain, 8.07 dB of noise
  figure and 2.71 dB of transmit loss (2.32 dB before), with each discrete
  coil shortened only by the hand strap it replaced (b14b0a1). The estimates that cost
  most were series resistance from cut arrays at the kit's 20 ohm a cut: the
  Q1 base route 2.73 ohm, the interstage with the Q2 base route 18 pH and
  4.78 ohm, the output run 2.27 ohm. This is attempt 1 on ``gain_full``,
  ``nf_full`` and ``il_tx`` after the redraw.
- Each switch device's emitter reached the arm through 2 cuts a level, about
  30 ohm a device at the kit's figure, which no simulation saw. Counted into
  the shunt branch on the drawing of b14b0a1, it reads 4.06 dB of transmit loss and
  13.5 dB of isolation at slow_hot. Via2 now runs along each emitter strip
  onto Metal3 fingers (0.47 ohm a device), and the stacks are counted in the
  qtc and qrc estimates.
- Attempt 2 (routes): the base runs got wider runs and far more cuts (lna_in
  0.98 ohm, the interstage 1.83 ohm, the output run 0.29 ohm), the TX DC
  block moved onto the TX arm's spine (9.5 pH to 0.5 pH), and the plane was
  kept off the switch arms. slow_hot then read 11.4 dB, 7.57 dB and 2.61 dB
  (67d6e26, while the TX strap estimate was 7 pH too long, see below).
- Attempt 3 (retune): a Nelder-Mead search over the four corners' short
  benches varied every discrete coil, both arm sections, and the stage-two,
  output and both switch DC blocks. The setting taken changes the coils, the
  arms and the stage-two DC block (10 to 8.5 um, 0.15 to 0.11 pF). In the
  clean-clone CI run of 375bc79 slow_hot reads 13.40 dB, 7.54 dB and 2.63 dB, and slow_cold 2.53 dB of transmit loss,
  so ``il_tx`` stays missed at both slow corners and is listed.
- Analysis. With every strap estimate set to zero on the extraction of 67d6e26,
  slow_hot reads 15.9 dB, 7.15 dB and 2.53 dB, so the straps cost about
  3.2 dB of gain and the plane's capacitance and the split pins about 0.9 dB
  against the 16.8 dB before. The largest single straps are the interstage
  (1.0 dB with the coils unchanged), the Q1 emitter and the Q2 emitter (0.4
  dB each) and the Q3 collector (0.3 dB). Transmit loss and receive gain
  trade through the arm sections: the best setting that held the loss at
  2.50 dB at slow_hot gave 12.9 dB of gain there (a search run while the TX
  strap estimate was 7 pH too long, which moved the loss by 0.02 dB once
  mended). Raising the stage currents by about 20% (the PTAT resistor from 4
  to 3.25 um) reached 13.4 dB at 2.50 dB in the same search, still not both
  rows with margin, and it would move every current-density row of the
  ledger, so it was not taken.
- Margins reached on dd98889 (``signoff run signoff/hiltor.toml``), against
  the 2 dB of gain, 1 dB of noise figure, 0.3 dB of transmit loss and 2 dB
  of return loss aimed at: 0.31 dB of gain and 0.45 dB of noise figure at
  slow_hot, transmit loss over its limit at both slow corners (2.62 and
  2.53 dB), and 2.96 dB of ANT return loss at fast_cold (3.86 dB in low
  power), the worst corner.
- The Q3 base bypass is bounded at 2 pH and 0.3 ohm from the Q3 bases
  through its capacitors into ground. Three attempts were drawn.

  - Attempt 1 (the first drawing): four 14 um rfcmims east of stage two on a
    29 um TopMetal1 spine, with 9 cuts a level at the base stem, read
    18.3 pH and 12.0 ohm.
  - Attempt 2 (560cb24, 7f38c9c): the stem through the cascode plate grew to
    45 cuts a level and the base rose on plates to TopMetal1 over Q3b. The
    rfcmims each need a 25 um ring, so the nearest feed stayed 29 um from the
    stem. It read 17.6 pH and 1.88 ohm. Put into a copy of the extraction of
    8e46fbd (slow_hot, fast_cold, tt), that return raised the gain by 2.8 to 3.6 dB
    through the base's inductance and took the RFOUT return loss to 3.3 dB
    at slow_hot and fast_cold. K stayed above 1.6.
  - Attempt 3: the Q3 base plate became the bottom plate of two cmims, one
    over the pair, centred on the stem (21 x 8.6 um), and one east of Q3b
    (40 x 25 um, about 1.8 pF in all). Their top plates rise to a TopMetal2
    ground between the emitter and collector straps, which drops to the taps
    west of Q3a and to the ground band east of Q2b. It reads 4.73 pH and
    1.76 ohm. A plain MIM has no self-resonance in the band, so the base sees
    a capacitance where the four rfcmims had been tuned to resonate, and
    slow_hot fell from 13.40 to 13.11 dB. The output damping resistor went
    from 450 to 690 ohm. In ``signoff run signoff/hiltor.toml`` on dd98889
    slow_hot reads 13.31 dB and 7.55 dB, and the RFOUT return loss reads
    9.43 dB at tt and 6.58 dB at fast_cold (9.04 and 6.39 dB before), with
    every V_CE peak at or under 1.590 V.
  - Analysis. The stem between the two devices' inner base ends holds 45
    cuts a level in 4.2 by 2.6 um, so Via1 and Via2 alone read 0.89 ohm at
    the kit's 20 ohm a cut. The 0.3 ohm bound needs about 134 cuts a level
    there. The base strips lie under the cascode plate on Metal2, and any
    other pick-up cuts across its current. The remaining inductance is the
    TopMetal2 run from the stem to the two drops (about 15 um each way),
    because the devices and the cascode plate fill the 4 um around the stem
    where a drop would meet the bound. The row stays listed with 4.73 pH and
    1.76 ohm.

- Merging the parts found three faults that each part alone could not: the
  vb2 line crossed the new TopMetal1 supply trunk (vb2 shorted to VCC in
  LVS), so the trunk's TopMetal1 is now cut wherever a drawn TopMetal1 line
  crosses it; the Q1 feed plate met the stage-two supply run after Q3's
  collector stack grew (stage two's VCC joined vf), so the riser now rises to
  stage two's supply rail and the feed resistor sits above it; and the row's
  TopMetal2 ground stopped 3 um short of the trunk it shares a net with
  (TM2.bR), because the trunk's TopMetal1 read as an RF line.
- In the merge the output block's landing pad took the name of the TX arm's
  landing in ``layout/rfrow.py``, so the TX strap read 7.8 pH instead of
  0.5 pH for a time. The second name is now its own, and the retune above
  was repeated on the mended estimates.
- With the output DC block 1 um above the stage-two supply strap, sp_full
  and sp_low failed their operating point at slow_hot although the DC
  netlist was the same (only four small capacitors differed). It sits 4.5 um
  up, where every corner converges.
- The fill (5 um from the RF lines) adds nothing that Magic resolves to any
  RF pin (under 0.01 fF, tiles taken as grounded), so no shunt capacitor is
  generated. The filled wrapper reaches 30 to 50% on every metal.
- The block benches of ``signoff/leaves.toml`` now load each leaf in the
  core's own neighbourhood (commit 0304788). The coil and line values are
  parameters in ``cells/match.spice``, which ``cells/hiltor_fe.spice``, the
  block benches and the stage-one circle decks include, and the benches
  take the strap estimates from ``cells/straps.spice`` through a wrapper
  subcircuit (``benches/straps.inc``). ``benches/neighbours.inc`` holds the
  arms, both stages with their match and feeds, and the bias stand-in. Each
  part carries the straps on its own pins and grounds both ends of the
  others, so the interstage strap cannot be split at q1c. The stage
  boundary is now isin, the end of the interstage run, where ``g1_db``,
  ``f1_db`` and the source of ``blk_stage2`` are taken. The switch ports sit
  on the ANT, TX and rxn pads, and the bias stand-ins return through the
  emitter straps and Le.
- The benches still copy the junction resistor, the ANT and TX DC blocks,
  both collector feeds with their capacitors, the output DC block and (in
  ``blk_bias``) the VB2 capacitor from ``cells/hiltor_core.spice``.
  ``tests/test_neighbours.py`` fails when a copy differs from the core.
- Chained in a scratch deck at tt on the schematic leaves with an ideal
  supply, the parts (arms, switch, driver, bias and both stages) read
  16.405 dB of gain at 73.5 GHz against 16.401 dB for ``hiltor_fe`` on the
  schematic core, so each strap is carried once. The 0.004 dB comes from
  the order of the instances: with ``Xswitch`` and ``Xdriver`` listed last
  in a copy of the core, the switch base current moves by 1% and
  ``hiltor_fe`` reads 16.405 dB as well.
- ``hiltor_fe`` is unchanged for sign-off. ``signoff sim
  signoff/hiltor.toml sp_full noise --corner tt -j 2`` wrote the same post
  logs, byte for byte and with the 20 mismatch samples, on 8e46fbd and on
  0304788: 18.6 dB of gain and 5.67 dB of noise figure at tt, extracted.
- ``signoff run signoff/leaves.toml -j 2`` on the extracted leaves
  (capacitance only, strap inductance from the estimates), before on
  8e46fbd and after on 0304788:

  .. list-table::
     :header-rows: 1

     * - Row (limit)
       - tt before
       - tt after
       - slow_hot before
       - slow_hot after
       - fast_cold before
       - fast_cold after
     * - ``switch_rx_loss`` (at most 2 dB)
       - 1.46
       - 1.56
       - 1.63
       - 1.73
       - 1.33
       - 1.43
     * - ``driver_t_on`` (at most 5 ns)
       - 1.29
       - 1.29
       - 1.85
       - 1.85
       - 0.888
       - 0.888
     * - ``stage1_noise`` (at most 4.2 dB)
       - 3.27
       - 3.35
       - 4.34
       - 4.47
       - 2.25
       - 2.32
     * - ``stage2_gain`` (at least 8 dB)
       - 14.6
       - 12.7
       - 11.5
       - 10.4
       - 16.9
       - 14.4
     * - ``bias_ic1`` (3.5 to 8 mA)
       - 5.50
       - 5.25
       - 5.51
       - 5.37
       - 5.08
       - 4.72

  ``stage1_noise`` still misses at slow_hot and stays listed. This is no
  attempt on the row, because only its bench changed. The leaf extractions
  hold none of the core's routing capacitance, against which the coils were
  retuned (attempt 3 above). At tt ``blk_stage2`` reads 4.33 dB of output
  return loss where the extracted core reads 14.6 dB at 73.5 GHz
  (``sp_full``), and ``pair_db`` of ``blk_stage1`` (both stages from
  50 ohm on the rxn pad) reads 18.3 dB where the extracted core gives
  18.6 dB from ANT with the switch in front. The bias currents fall by
  about 5%, because the emitter straps (0.51 ohm at Q1, 0.38 ohm at Q2)
  now degenerate the stand-ins.
- The ledger judged the plates over the Q1 and Q3 feed resistors, not the
  rppd heads under them. A head's Metal1 is only as wide as its resistor (4
  and 10 um) and carries the whole feed current, 6.6 and 11.7 mA at the
  design currents, so about 1.65 and 1.17 mA/um against the kit's 1 mA/um.
  Each head now enters its feed's DC path as a Metal1 wire of the
  resistor's width, and ``make gds`` then named all four feed paths. The
  resistors are now 8 by 1.47 um and 14 by 0.95 um, whose heads carry the
  ledger's stage bounds (7.5 and 13 mA) at 0.94 and 0.93 mA/um. An ngspice
  operating point on the kit's rppd at 27 C (res_typ) reads 56.45 ohm
  against 56.38 ohm before, and 22.63 ohm against 22.58 ohm. The heads'
  contact resistance is a smaller part of the wider resistors, so the
  corners spread a little more. Q1's resistor reads 61.33 ohm against 59.79
  ohm at slow_hot (wcs, 85 C) and 51.83 ohm against 53.27 ohm at fast_cold
  (bcs, -40 C). At 8 um it no longer fits the 7 um riser, so both of its
  plates reach 2 um past the riser's right edge. Their TopMetal1 keeps to
  the riser and they stop 2 um short of the stitch column at x = 110.7, so
  the plane keeps all 72 stitches. On bb6b1d7 the feed paths drop at most
  3.89 mV in ``make gds`` and core and fill are at SIGNOFF PASS.
  ``signoff sim signoff/hiltor.toml sp_full noise --corner tt`` reads
  18.6472 dB of gain and 5.6677 dB of noise figure, against 18.6474 dB and
  5.6677 dB on 8e46fbd. At fast_cold, where Q1's resistor reads lowest, the peak V_CE
  reads 1.5896 V in settle_pd and settle_trx and 1.440 V in p1db, against
  1.590, 1.590 and 1.436 V in the CI run of 375bc79.
- The feed paths in ``layout/feeds.py`` were judged at their own design
  currents (6.6 and 11.7 mA), below the ledger's stage bounds (7.5 and
  13 mA) that the collector straps of the same stages are judged at, so a
  7 um Q1 head would have passed. The feeds now take the ledger's bounds.
  In ``make gds`` after the change the feed and supply paths drop at most
  4.42 mV, and every head and cut array stays within the kit's density.

Path model, helper and datasheet
--------------------------------

- The stage boundary at q1c cannot be cut, because stage two's DC block sits
  inside the core. The model bench measures the admittance matrices at the
  block boundaries with test currents and gives the whole shunt admittance
  at q1c to stage one, which leaves the cascade exact. Its gain agrees with
  the whole path's to 0.003 dB at every corner, so the rows show a
  consistent cut, not an independent prediction.
- The model's compression, from order-1 Rapp limiters fitted to 1 ns tone
  steps of each stage, is about 1 dB pessimistic at tt (input P1dB
  -24.8 dBm against -23.6 dBm from the p1db bench).
- The model's current-settling estimate from the bias and thermal test
  currents reads 3.0 ns at tt against 10.3 ns in the settle_pd transient.
  It is listed, and settling comes from the transients.
- The architecture expected the off transmit-side group's base-emitter
  junction to conduct near +10 dBm at TX. The tx_power bench (``make
  txpower``, all four corners) shows its base following about half the
  emitter swing through 1.9 kohm: 0.39 V at +10 dBm, and 1 uA of rectified
  base current only from +15.6 dBm (slow_hot). That group's V_CE reaches
  1.6 V near +15.7 dBm at every corner. In transmit Q1 sits off with VCC
  across it (its base clamped by the bias, its feed carrying no current),
  and TX leakage was seen to take its V_CE above 1.6 V from below +10 dBm at
  the fast corners. The bench saves only the switch's nodes, so it never
  printed Q1. The datasheet gives no TX input rating.
- The source circles put the source that the switch and input match give
  stage one (13.7 + j14.4 ohm at tt) between the gain and noise optima,
  0.77 dB above Fmin and 0.32 dB below MAG, which is where
  ``stage1_noise`` loses its margin at slow_hot.

Crossings
---------

``make crossings`` ran each block's shortest bench once on the extracted
leaves and core at four crossing corners (``crossings/corners.toml``): ff
with bcs passives at 1.425 V and 85 C, ss with wcs passives at 1.575 V and
-40 C, the slow HBT with bcs passives at 1.5 V and 27 C, and the fast HBT
with wcs passives at 1.5 V and 27 C. Every block works at each of them.

.. list-table::
   :header-rows: 1

   * - Figure (row limit)
     - ff, 1.425 V, 85 C
     - ss, 1.575 V, -40 C
     - slow HBT, bcs passives
     - fast HBT, wcs passives
   * - ``rx_loss_50_db`` (loss into 50 ohm)
     - 1.67
     - 1.98
     - 2.01
     - 1.65
   * - ``t_on_ns`` (at most 5 ns)
     - 1.30
     - 1.26
     - 1.55
     - 1.09
   * - ``f1_db`` (at most 4.2 dB)
     - 3.57
     - 3.21
     - 3.98
     - 3.00
   * - ``g2_db`` (at least 8 dB)
     - 15.4
     - 14.4
     - 13.3
     - 16.0
   * - ``ic1_ref_ma`` (3.5 to 8 mA)
     - 7.27
     - 3.94
     - 5.79
     - 5.22
   * - ``blk_core`` gain (at least 13 dB)
     - 25.8
     - 21.4
     - 20.1
     - 26.7

The switch losses in the table are losses into 50 ohm, which
``blk_switch`` now prints as ``rx_loss_50_db``, while its row reads the
available loss (see the leaf rows above). Into 50 ohm the receive arm read
2.01 dB with the slow HBT and bcs passives. The crossings were not rerun
after the row changed.

``make crossings`` ran again on the core drawn for silicon and retuned on
its generated strap estimates (commit 5c33440, on 2026-12-23). Every block
works at every crossing and every leaf row and the core row are met. At that
commit the leaf benches still loaded each leaf with the neighbours of the
core before the redraw, so their figures describe the leaves, not the
retuned path.

.. list-table::
   :header-rows: 1

   * - Figure (row limit)
     - ff, 1.425 V, 85 C
     - ss, 1.575 V, -40 C
     - slow HBT, bcs passives
     - fast HBT, wcs passives
   * - ``rx_loss_db`` (at most 2 dB)
     - 1.37
     - 1.57
     - 1.60
     - 1.34
   * - ``t_on_ns`` (at most 5 ns)
     - 1.30
     - 1.26
     - 1.55
     - 1.09
   * - ``f1_db`` (at most 4.2 dB)
     - 3.37
     - 3.04
     - 3.83
     - 2.78
   * - ``g2_db`` (at least 8 dB)
     - 15.1
     - 14.1
     - 12.5
     - 16.3
   * - ``ic1_ref_ma`` (3.5 to 8 mA)
     - 7.27
     - 3.94
     - 5.79
     - 5.22
   * - ``blk_core`` gain (at least 13 dB)
     - 20.7
     - 16.9
     - 15.7
     - 21.5

``make crossings`` ran a third time on commit dd98889, with the Q3 bypass
on its base plate, the widened feed resistors and the block benches in the
core's neighbourhood. Every block works at every crossing and every leaf row
and the core row are met.

.. list-table::
   :header-rows: 1

   * - Figure (row limit)
     - ff, 1.425 V, 85 C
     - ss, 1.575 V, -40 C
     - slow HBT, bcs passives
     - fast HBT, wcs passives
   * - ``rx_loss_db`` (at most 2 dB)
     - 1.47
     - 1.67
     - 1.70
     - 1.44
   * - ``t_on_ns`` (at most 5 ns)
     - 1.30
     - 1.26
     - 1.55
     - 1.09
   * - ``f1_db`` (at most 4.2 dB)
     - 3.47
     - 3.09
     - 3.90
     - 2.87
   * - ``g2_db`` (at least 8 dB)
     - 13.4
     - 13.0
     - 11.6
     - 14.4
   * - ``ic1_ref_ma`` (3.5 to 8 mA)
     - 6.88
     - 3.77
     - 5.58
     - 4.93
   * - ``blk_core`` gain (at least 13 dB)
     - 20.9
     - 17.0
     - 15.9
     - 21.7
