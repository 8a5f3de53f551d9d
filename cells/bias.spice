.subckt bias vb1 vb2 pd txen mode vcc gnd

* POWER-DOWN INVERTERS
XNpdb pdb pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load, minimum inverter
XPpdb pdb pd vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 against the weak HV PMOS
XNpdi pdi pdb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load, minimum inverter
XPpdi pdi pdb vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 against the weak HV PMOS

* RECEIVE DECODE, rx = !PD & !TXEN
XNrx1 rx pd gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ parallel pull-down
XNrx2 rx txen gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ parallel pull-down
XPrx1 rxs pd vcc vcc sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ series pair, rx rises in about 0.3 ns
XPrx2 rx txen rxs vcc sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ series pair, rx rises in about 0.3 ns

* SWITCH GATE BUFFERS
XNrxn rxn rx gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ fan-out of three
XPrxn rxn rx vcc vcc sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ fan-out of three
XNrxp rxp rxn gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u $ fan-out of three
XPrxp rxp rxn vcc vcc sg13_hv_pmos w=24u l=0.4u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u $ fan-out of three
XNrxb rxb rxp gnd gnd sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u $ closes 370 um of switch gate in about 0.4 ns
XPrxb rxb rxp vcc vcc sg13_hv_pmos w=80u l=0.4u ng=8 as=18.2p ad=15.2p ps=104u pd=83u $ opens the switches as fast

* SECOND-LEG DECODE, lowb = !(rx & MODE)
XNlo1 lon rxp los gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ series pair at twice the inverter width
XNlo2 los mode gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ series pair at twice the inverter width
XPlo1 lon rxp vcc vcc sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ parallel pull-up
XPlo2 lon mode vcc vcc sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ parallel pull-up
XNlop lop lon gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ fan-out of three
XPlop lop lon vcc vcc sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ fan-out of three
XNlowb lowb lop gnd gnd sg13_hv_nmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u $ drives 200 um of switch gate
XPlowb lowb lop vcc vcc sg13_hv_pmos w=48u l=0.4u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u $ drives 200 um of switch gate

* PTAT CORE
XQA nb nb gnd gnd npn13G2 Nx=1 $ unit device at I0, about 50 uA at 27 C
XQB1 pg nb emitb gnd npn13G2 Nx=1 $ eight units give delta V_BE = VT ln 8
XQB2 pg nb emitb gnd npn13G2 Nx=1 $ eight units give delta V_BE = VT ln 8
XQB3 pg nb emitb gnd npn13G2 Nx=1 $ eight units give delta V_BE = VT ln 8
XQB4 pg nb emitb gnd npn13G2 Nx=1 $ eight units give delta V_BE = VT ln 8
XQB5 pg nb emitb gnd npn13G2 Nx=1 $ eight units give delta V_BE = VT ln 8
XQB6 pg nb emitb gnd npn13G2 Nx=1 $ eight units give delta V_BE = VT ln 8
XQB7 pg nb emitb gnd npn13G2 Nx=1 $ eight units give delta V_BE = VT ln 8
XQB8 pg nb emitb gnd npn13G2 Nx=1 $ eight units give delta V_BE = VT ln 8
XRe emitb gnd gnd rppd w=1u l=4u $ 1.1 kohm, I0 = VT ln 8 / Re
XP1 nb pg vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ I0 at 12.5 uA per 5 um finger, as in the master
XP2 pg pg vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ matches XP1
* pg is held until sense rises, because the kick lifts nb fast and would couple pg
* well above VCC through QB and XP1. Any wider, and the core no longer latches when the kick ends.
XPoffpg pg sense vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds pg at VCC in power-down and through the kick; narrower lets the extracted core latch sooner
XNoffnb nb pdi gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds nb at GND in power-down

* START-UP
* The kick feeds nb, and so the master transistors, until po conducts. The sense copy
* then lifts sense to VCC, where the kick device is fully off (below 20 pA settled).
XPen kick pdi vcc vcc sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ gates the kick with PD
XPkick nb sense kick vcc sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ 0.2 to 0.5 mA kick, 6 times that in the master
XPsense sense po vcc vcc sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one 24th of the master, so the kick lasts until the core has latched
XNsense sense vcc gnd gnd sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 2 uA, far below the 50 uA copy
XNsoff sense pdi gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears sense in power-down

* MASTER MIRROR
* A master at 6 I0 keeps the 0.9 pF of leg gates off the core and recovers po
* within about 1 ns after a transmit-to-receive toggle.
XQM1 po nb gnd gnd npn13G2 Nx=1 $ six units copy 6 I0 from nb
XQM2 po nb gnd gnd npn13G2 Nx=1 $ six units copy 6 I0 from nb
XQM3 po nb gnd gnd npn13G2 Nx=1 $ six units copy 6 I0 from nb
XQM4 po nb gnd gnd npn13G2 Nx=1 $ six units copy 6 I0 from nb
XQM5 po nb gnd gnd npn13G2 Nx=1 $ six units copy 6 I0 from nb
XQM6 po nb gnd gnd npn13G2 Nx=1 $ six units copy 6 I0 from nb
XPo po po vcc vcc sg13_hv_pmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=140u pd=129u $ 0.3 mA at 12.5 uA per 5 um finger
XPoffpo po pdb vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds po at VCC in power-down

* OUTPUT LEGS
* The leg widths set the stage currents (5.5 mA and 10 mA at 27 C), not the reference
* currents, because Q1 at 1.2 V runs about 4% above its mirror ratio and Q2 at 0.6 V about 2% below.
XP1A d1a po vcc vcc sg13_hv_pmos w=143u l=0.5u ng=26 as=28.8p ad=27.2p ps=164u pd=153u $ 65% of the vb1 reference
XP1B d1b po vcc vcc sg13_hv_pmos w=77u l=0.5u ng=14 as=16.3p ad=14.6p ps=93.9u pd=82.3u $ 35% of the vb1 reference
XP2A d2a po vcc vcc sg13_hv_pmos w=275.6u l=0.5u ng=52 as=54p ad=52.4p ps=307u pd=295u $ 65% of the vb2 reference
XP2B d2b po vcc vcc sg13_hv_pmos w=148.4u l=0.5u ng=28 as=29.8p ad=28.2p ps=170u pd=159u $ 35% of the vb2 reference

* LEG SWITCHES
* Each switch sits in its own well tied to its source. With the well at VCC the body
* effect dropped 0.28 V and starved the legs at low supply.
XS1A vb1 rxb d1a d1a sg13_hv_pmos w=130u l=0.4u ng=13 as=26.2p ad=26.2p ps=145u pd=145u $ drops about 85 mV at 0.36 mA
XS1B vb1 lowb d1b d1b sg13_hv_pmos w=70u l=0.4u ng=7 as=14.8p ad=14.8p ps=83u pd=83u $ drops about 85 mV at 0.19 mA
XS2A vb2 rxb d2a d2a sg13_hv_pmos w=240u l=0.4u ng=24 as=48.6p ad=45.6p ps=270u pd=249u $ drops about 80 mV at 0.66 mA
XS2B vb2 lowb d2b d2b sg13_hv_pmos w=130u l=0.4u ng=13 as=26.2p ad=26.2p ps=145u pd=145u $ drops about 80 mV at 0.36 mA

* LEG HOLDS
* In power-down both PMOS around each leg node are off, and at slow_cold the operating point
* then found no DC solution and fell back to a transient one. These hold the nodes at VCC.
XPh1a d1a pdb vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum size, off in operation
XPh1b d1b pdb vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum size, off in operation
XPh2a d2a pdb vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum size, off in operation
XPh2b d2b pdb vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum size, off in operation

* REFERENCE DEVICES
XQR1 vb1 base1 gnd gnd npn13G2 Nx=1 $ one unit against the ten of Q1
XRR1 vb1 base1 gnd rppd w=0.5u l=39u $ 20 kohm, ten times the Q1 feed, cancels the base-current drop
XQR2 vb2 base2 gnd gnd npn13G2 Nx=1 $ one unit against the ten of Q2
XRR2 vb2 base2 gnd rppd w=0.5u l=19.5u $ 10 kohm, ten times the Q2 feed

* CLAMPS
* The clamps let go two gate delays after the switches close, so the switch channel
* charge is not pulled out of vb1 and vb2.
XNrxd rxd rxb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay stage, minimum size
XPrxd rxd rxb vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ delay stage, minimum size
XNkg clampg rxd gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lets the clamps go fast for the receive release
XPkg clampg rxd vcc vcc sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak: raises the clamp gates over about 1 ns, so the stage currents fall slowly enough that the package coil lifts VCC by about 20 mV, not 36 mV
XNK1 vb1 clampg gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ empties vb1 and the Q1 base in about 1.5 ns
XNK2 vb2 clampg gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ empties vb2 and the Q2 base in about 1.5 ns
.ends bias
