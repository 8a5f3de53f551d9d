Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand from the kit's
model and corner files and ran no simulation. A second reading of the plan and
the specification added S1 and S2. The review of the first circuit added C1 to
C8, the review of the drawn-core plan D1 to D5, the review of the drawn core
L1 to L5 and H1, the review of the plan beyond the specification P1, P2
and P6, and a check of the transmit rating P7. Each case below held for the
plan and was fixed in it, or is still open and listed in ``signoff/pending``.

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
     - ``nf_full`` at slow_hot. ``blk_stage1`` prints F1 and G1 of the
       drawn stage one at tt, slow_hot and fast_cold (row ``stage1_noise``).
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
     - Q1's coil fed from a decoupled node about 0.3 V below VCC. The
       output coil got the same treatment (vfo, 0.2 V below VCC) once the
       higher gain put -16 dBm past P1dB and Q3 reached 1.91 V.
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
     - ``signoff/core.toml``: DRC, LVS of ``hiltor_core`` against
       ``cells/hiltor_core.spice`` and the ``core_gain`` row. Every row of
       ``signoff/hiltor.toml`` is judged on the extracted core.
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

   * - C1
     - high
     - Gain centre. \|S21\| peaked near 66 GHz and fell across the band
       (21.5 dB at 71 GHz, 19.95 dB at 76 GHz at tt; 13.6 dB at the band
       edge at slow_hot).
     - Interstage, input and output networks retuned on the extracted core
       with an output match. The gain is flat across the band (lowest
       22.0 dB at tt, 15.9 dB at slow_hot) but still peaks at 69.5 GHz at
       tt, because a higher interstage resonance costs about 1 dB of noise
       figure at slow_hot.
     - ``sp_full`` prints ``gain_min_db`` at every corner. The peak below
       the band is listed in ``signoff/pending``.
   * - C2
     - medium
     - Output return loss of 4.1 to 4.8 dB at every corner.
     - A shunt coil to VCC and a series coil after the output DC block turn
       the cascode's output down to 50 ohm.
     - ``sp_full`` prints ``rl_out_db``: about 10 dB at tt, slow_hot and
       slow_cold, 7.5 dB at fast_cold. No row holds it yet, because it is
       not met at every corner.
   * - C3
     - high
     - slow_hot kept 1.4 dB of gain margin and 0.96 dB of NF margin on the
       schematic.
     - Retune of C1 and C2 on the extracted core with the strap estimates
       in place, a smaller stage-two DC block and a 450 ohm damping load.
     - ``gain_full`` and ``nf_full`` at slow_hot on the extracted core
       (17.3 dB and 6.97 dB).
   * - C4
     - medium
     - In power-down the four bias leg nodes sat between two PMOS that are
       both off, and the operating point at slow_cold fell back to a
       transient one.
     - Four minimum PMOS hold the leg nodes at VCC in power-down.
     - The power-down operating point converges by gmin stepping at every
       corner (``doc/notes.rst``).
   * - C5
     - medium
     - 2 of 20 mismatch samples failed their operating point at slow_hot.
     - Harness nodesets on every HBT's thermal node, the shunt devices'
       selft=0 kept in the project's own extraction.
     - 20-sample runs of ``sp_full`` at slow_hot and slow_cold, recorded in
       ``doc/notes.rst``.
   * - C6
     - low
     - The slow_hot P1dB was an extrapolation.
     - Levels that bracket 1 dB of compression, and no figure where no
       pair does. Since Q3's collector feed lowered P1dB, six levels from
       -28 to -13 dBm bracket it at all four corners.
     - The ``p1db`` stretch row and ``tests/test_envelope.py``.
   * - C7
     - medium
     - Only the release from power-down was shown; a dead-core DC solution
       had been found at slow_cold.
     - The ``powerup`` bench ramps VCC from 0 in 1 us with PD low.
     - ``power_up``: both stage currents within 5% by 0.5 us after the ramp
       at every corner.
   * - C8
     - low
     - ``vce_settle_pd`` at fast_cold after three recorded attempts.
     - Stayed listed until the clamp gate's slower pull-up (the repair of
       ``vce_settle_trx``) removed the VCC overshoot at the assertion of
       power-down: 1.596 V at fast_cold, met.
     - ``vce_settle_pd``.
   * - D1
     - high
     - Magic's npn13G2 rule drops selft=0, so the extracted shunt devices
       self-heat at zero current. On Magic's netlist the noise bench's
       operating point failed at slow_cold.
     - The project's own extraction (``hiltor/extraction.py``): the
       schematic's devices on the drawn connectivity, with every wiring
       capacitor Magic extracted, through ``extracted = "path"``.
     - Every row at slow_cold on the extracted core, and
       ``tests/test_extraction.py``.
   * - D2
     - high
     - Magic writes one PSP103 device per finger (338 MOS in the core).
     - The own extraction keeps one device per schematic MOS with its
       fingers' junction areas summed, and every HBT as its own instance.
     - One ``settle_pd`` run at slow_cold took 23.8 min on Magic's netlist
       and 11.8 min on the own extraction; CI's time is in the README.
   * - D3
     - high
     - Strap inductance is not extracted.
     - A series coil for each strap at q1e, lna_in, vf, q1c, q3c and rfout in
       ``cells/hiltor_fe.spice`` from the drawn lengths, with the discrete
       coils shorter by as much.
     - ``gain_full``, ``nf_full`` and ``s11`` with the estimates in place.
   * - D4
     - medium
     - A patch to ``cells/swdrv.spice`` no longer changes anything
       simulated, and only nets labelled in the top cell can be probed
       under a layout fault.
     - The layout fault is a patch to ``layout/core.py``; the probed and
       nodeset bias nets are labelled in the core's top cell.
     - ``txen_on_pd_track`` caught by the core's LVS; ``input_coil_tenfold``
       caught by ``s11``.
   * - D5
     - medium
     - A configuration that lists the core beside its leaves hides the
       leaves' layouts.
     - ``signoff/leaves.toml`` holds the five leaves with a row each;
       ``signoff/core.toml`` holds the core alone.
     - Both configurations' runs.
   * - L1
     - high
     - RF inductance that nothing modelled: the Q1 emitter plate 16 um from
       ground, the interstage run of about 25 um, the Q1 base feed, the Q2
       emitter, the switch collectors on one thin Metal1 spine, the Q3 base
       bypass spine.
     - A Metal1 and Metal2 ground plane under the RF row, stitched to the
       TopMetal2 ground at 8 um pitch. Every RF path between two nets and
       every return with its own pin gets a series coil generated from the
       drawn route into ``cells/straps.spice`` (0.45 pH per um, a via
       array at 0.45 pH per um of its height over the square root of its
       cuts, and the kit's sheet and cut resistance).
     - ``gain_full``, ``nf_full``, ``s11``, ``isolation``, K and B with the
       generated estimates; ``tests/test_straps.py`` regenerates the file.
   * - L2
     - high
     - Q1b and Q2b took their base through the partner's bus, and Q3a
       through Q3b.
     - Each pair is fed at a tee between its two halves, and the emitter and
       collector pins sit at the middle of their straps.
     - ``nf_full``, ``k_full``, ``k_low``.
   * - L3
     - critical
     - One vf decoupling capacitor reached ground only through the
       substrate, the other through 69 um of Metal1, and the Q3 bypass
       through 50 to 94 um.
     - Every decoupling and feed capacitor drops into ground beside it
       through its own via array, bounded at 2 pH and 0.3 ohm and printed
       by ``make gds``. ``layout/trace.py`` traces ground on metal and vias
       alone and fails on any island.
     - The trace in ``make gds``; ``tests/test_ground_trace.py`` applies
       ``tests/faults/vf_drop_removed.patch`` to a copy and sees the island
       named. The Q3 bypass capacitors now sit on the base plate, over the
       pair and beside it (4.73 pH and 1.76 ohm), still over the bound and
       listed in ``signoff/pending``.
   * - L4
     - critical
     - Single cuts and a 1 um wire in feeds of 5.5 to 10 mA, no fill, no
       density run.
     - Every DC path sized to the kit's LEF (0.4 mA and 20 ohm a Via1 to
       Via4 cut, 1 mA/um Metal1, 2 mA/um Metal2 to Metal5) at the worst
       corner's current with margin, none dropping more than 5 mV, printed
       and enforced by ``make gds``. The feed resistors' rppd heads count
       as Metal1 wires of the resistor's width, so the Q1 and Q3 feed
       resistors are 8 and 14 um wide. Fill drawn by KLayout around the core
       in the wrapper ``hiltor_core_filled``, kept 5 um from the RF lines.
     - The DC table of ``make gds``; ``signoff/fill.toml`` with
       ``density = true``; ``make fill-capacitance``.
   * - L5
     - medium
     - A 1018-line script with about 300 literals, a place-and-track
       generator in the bias leaf, and strap lengths that nothing computed.
     - One file a leaf under ``layout/``, named floorplan constants, the bias
       tracks as a written plan, and the strap file generated by the script.
     - Reading; ``tests/test_straps.py``.
   * - H1
     - medium
     - ANT return loss in low power read 7.57 dB at fast_cold, and no row
       held it.
     - ``sp_low`` prints both return losses, and the row ``s11_low`` holds
       the ANT return loss in low power to 7 dB.
     - ``s11_low`` at every corner.
   * - P1
     - high
     - A return drawn into the plane puts its pin on gnd, so a coil outside
       the core would simulate as nothing.
     - The returns that set a row (q1e, q2e, qtc, qrc) keep their own core
       pin and reach ground at the top level through their estimate. Every
       other return drops into the plane and is bounded, not simulated.
     - The core's LVS; the trace, which also fails if one of these pins
       lands on gnd; the generated strap file.
   * - P2
     - high
     - Fill extracted with the core would multiply its capacitors and push
       the transients past their limits.
     - The simulated core stays unfilled. The wrapper is checked alone with
       density, and once outside CI its extraction records what the fill
       adds to each RF pin. A pin that gains over 2 fF would carry it as a
       generated shunt capacitor.
     - ``signoff/fill.toml``; ``layout/fill_capacitance.txt``.
   * - P6
     - medium
     - The coil model's Q-15 loss sat in series and dropped at DC (23 mV in
       Q3's coil).
     - The 73.5 GHz loss sits across a part of the winding that shorts at
       DC, and a coil shows at DC only ``rdc``, its drawn metal's
       resistance (5 mohm per pH by default). Q is still 15 at 73.5 GHz.
     - The V_CE rows at fast_cold.
   * - P7
     - medium
     - In transmit Q1 sits off with VCC across it, and TX leakage takes its
       V_CE over 1.6 V below +10 dBm at the fast corners.
     - Rating withdrawn.
     - No bench: ``tx_power`` saves only the switch's nodes.

Noted without a failing case shown, and kept as risks: loops through a shared
supply (the benches feed VCC through a package estimate of 0.5 nH and 0.3
ohm), the Q3 base bypass (a 1 pF rfcmim self-resonates near 35 GHz), isolation
that extraction flatters because it sees no inductance, and the mirror
spread from the kit's per-instance HBT area mismatch (its samples at
slow_hot: datasheet, Bias mirror spread).
