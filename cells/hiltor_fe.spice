.include coil.spice
.include qwl.spice
.include hiltor_core.spice

.subckt hiltor_fe ant_pad tx_pad out vcc gnd pd txen mode

Xcore ant tx j txn rxn qtc qrc lna_in q1e q1c isin vf q2e q3c ocin vfo rfout vcc gnd pd txen mode hiltor_core

* STRAP ESTIMATES
* Magic extracts no inductance, so layout/core.py writes a series coil for every RF path and
* own-pin return from the geometry it draws. A core pin P with an estimate in front of it
* reaches P_pad, where the coil or line lands. Each discrete coil below is shorter by the
* estimate in its path, so the path keeps the inductance it was tuned with.
.include straps.spice

* QUARTER-WAVE ARMS
* Each arm's device end already holds the off group and its drawn arm, about 70 fF on the TX
* side and 63 fF on the RX side, so the sections run at 37 ohm and 36 ohm with their end
* capacitance taken up by the devices, and 58 fF or 48 fF of their own at the junction.
XLtx j txn_pad qwl z0=37.4 ca=58f cb=1f
XLrx j rxn_pad qwl z0=36 ca=48.4f cb=1f

* INPUT MATCH
* The shunt coil sets the noise optimum of Q1, and Le is little more than a ground strap.
XLg rxn_pad lna_pad coil l=1.27p
XLsh lna_pad gnd coil l=60.2p
XLe q1e_pad gnd coil l=3.67p

* INTERSTAGE
* Tuned below the band, where Q2 sees its noise optimum; the output match flattens the gain.
XLq1 vf_pad q1c_pad coil l=33.16p

* OUTPUT MATCH
* The shunt coil leaves the output node a little capacitive, and the series coil turns the
* output resistance of the cascode and its damping load down to 50 ohm. The shunt coil returns
* to vfo, the core's decoupled feed 0.2 V below VCC, which also sets Q3's DC V_CE.
XLout vfo_pad q3c_pad coil l=85.12p
XLso rfout_pad out coil l=174.76p

.ends hiltor_fe
