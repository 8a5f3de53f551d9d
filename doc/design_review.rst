Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand from the kit's
model and corner files and ran no simulation. A second reading of the plan
and the specification added S1 and S2. Each case below held for the plan and
was fixed in it, or is still open and listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R1
     - high
     - At slow_hot the slow HBT costs about 3.2 dB, and a reference made of a
       resistor from VCC loses 16% of its current while V_T rises 19%. Gain
       falls to about 11.8 dB full and 7.3 dB low, against 13 and 9 dB.
     - PTAT reference with base resistors in the area ratio. Typical targets
       raised to 20.5 dB full and 16.5 dB low, stage one to 11 dB.
     - ``gain_full`` and ``gain_low`` at slow_hot. The ``mirror`` bench
       prints both stage currents at every corner.
   * - R2
     - high
     - NF at slow_hot. F1 - 1 grows with temperature and with the fall of
       fT, and the switch loss sits at 358 K. About 7.8 dB extracted, 0.2 dB
       from the limit.
     - Typical NF target of 5.2 dB, G1 of 11 dB, receive-path loss under
       1.46 dB, PTAT reference.
     - ``nf_full`` at slow_hot. A stage-one noise bench that prints F1 and
       G1 at each corner is not built yet and is listed.
   * - R3
     - high
     - A clamped bias node charges from 0 V as a slew, about 22 C/gm, so the
       5 ns time-constant rule allowed 100 pF and a 100 ns start-up.
     - Every capacitor on VB1, VB2 and the PTAT core bounded by its slew
       (about 5 pF per 0.5 mA). The reference stays on in transmit.
     - ``bias_startup``, ``settle_pd`` and ``settle_trx``, each run in both
       modes.
   * - R4
     - high
     - RFOUT was driven through 50 ohm and also loaded with 50 ohm, so it saw
       25 ohm. S21 reads 3.5 dB low and NF 3.5 dB high.
     - One termination per port. Transient gain is 20 log(2 V_RFOUT / E).
     - The check deck (``check_s21``, ``check_s11``, ``check_tran``) and
       ``tests/test_post.py``, which runs it through ngspice.
   * - R5
     - medium
     - Settling judged against the run's own last 5 ns passes a 30 ns
       recovery (true 1 dB point 54 ns) and a bias that never starts. MODE
       = 0 was never run.
     - Reference from the same deck's small-signal gain and operating
       currents. A tail more than 0.3 dB or 2% away reads 60 ns. Both modes
       run and the worse is reported.
     - ``tests/test_envelope.py`` (10 ns and 30 ns recoveries, a dead
       output, a swapped edge, an overshoot) and ``tests/test_post.py``
       (worse mode in either order).
   * - R6
     - medium
     - A stepped-power P1dB run slow against the bias and thermal constants
       needs 220 to 420 ns of transient at every corner.
     - One 60 ns transient with three 20 ns levels, interpolated. The full
       compression curve moves to the model.
     - The ``p1db`` stretch row. CI's total time is recorded in the README.
   * - R7
     - medium
     - With Q1's coil fed from VCC, V_CE1 is about 1.55 V at fast_cold and
       its RF peak passes the 1.6 V vce_max from about -27 dBm.
     - Q1's coil fed from a decoupled node about 0.3 V below VCC.
     - ``vce_settle_pd``, ``vce_settle_trx`` and ``vce_p1db``, which hold
       the peak V_CE of the RF and switch HBTs under 1.6 V.
   * - R8
     - low
     - The lumped quarter-wave pi loses R/Z0 (0.56 dB), not R/2Z0, so the
       transmit-loss margin is about 0.3 dB.
     - Budgets corrected. The off group near 0.3 dB, the on arm near
       0.45 dB.
     - The check deck, and ``il_tx`` at every corner.
   * - S1
     - high
     - No assembled core is checked by LVS or extracted. Crossed BT and BR
       between ``swdrv`` and ``spdt`` in the drawn core would pass every leaf
       check while the hand-written top level joins them correctly. Several
       kit passives (DC blocks, junction resistor, Q1 feed, output
       capacitor, VCC decoupling) belong to no leaf block.
     - Every kit passive goes into the drawn core, and the assembled core
       gets a configuration of kind analog with DRC, LVS and extraction, on
       whose netlist the whole-path rows are judged.
     - Not built yet: the layout is later work, listed in
       ``signoff/pending`` under ``layout_core``.
   * - S2
     - medium
     - A bias or LNA that ignores PD passes ``settle_pd``, because the gain
       is at its reference before and after the edge. A MODE pin stuck at
       full gain passes ``sp_low``.
     - ``settle_pd`` reads 60 ns unless the gain before the release lies at
       least 20 dB under the reference and the supply current is under
       50 uA. ``sp_low`` prints the ratio of its supply current to full
       gain's.
     - ``pd_leakage`` and ``low_mode_current`` (ratio at most 0.85), and
       ``tests/test_post.py`` for a power-down that draws current.

Noted without a failing case shown, and kept as risks: loops through a shared
supply (the benches feed VCC through a package estimate of 0.5 nH and 0.3
ohm), the Q3 base bypass (a 1 pF rfcmim self-resonates near 35 GHz), isolation
that extraction flatters because it sees no inductance, transmit power
handling near +10 dBm, and the mirror spread from the kit's per-instance HBT
area mismatch.
