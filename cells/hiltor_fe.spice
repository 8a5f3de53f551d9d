.include coil.spice
.include qwl.spice
.include hiltor_core.spice

.subckt hiltor_fe ant tx rfout vcc gnd pd txen mode

Xcore ant tx j txn rxn lna_in q1e q1c vf q3c vfo rfcore vcc gnd pd txen mode hiltor_core

* QUARTER-WAVE ARMS
* Each arm's device end already holds the off group and its drawn arm, about 70 fF on the TX
* side and 63 fF on the RX side, so the sections run at 37 ohm and 36 ohm with their end
* capacitance taken up by the devices, and 58 fF or 48 fF of their own at the junction.
XLtx j txn qwl z0=37.4 ca=58f cb=1f
XLrx j rxn qwl z0=36 ca=48.4f cb=1f

* STRAP ESTIMATES
* Magic extracts no inductance, so each core strap that carries RF current gets a series coil from
* the length that layout/core.py draws (about 0.45 pH per um of top metal over ground), and the
* discrete coil behind it is shorter by the same amount. XSout also carries the 27 um strap from
* the cascode to the output capacitor, which sits in the same series path.
XSq1e q1e q1e_pad coil l=1p
XSin lna_in lna_pad coil l=0.5p
XSvf vf vf_pad coil l=3p
XSq1c q1c q1c_pad coil l=1p
XSq3c q3c q3c_pad coil l=2p
XSout rfcore rfout_pad coil l=12p

* INPUT MATCH
* The shunt coil sets the noise optimum of Q1, and Le is little more than a ground strap.
XLg rxn lna_pad coil l=10.2p
XLsh lna_pad gnd coil l=60.2p
XLe q1e_pad gnd coil l=5.9p

* INTERSTAGE
* Tuned below the band, where Q2 sees its noise optimum; the output match flattens the gain.
XLq1 vf_pad q1c_pad coil l=35.2p

* OUTPUT MATCH
* The shunt coil leaves the output node a little capacitive, and the series coil turns the
* output resistance of the cascode and its damping load down to 50 ohm. The shunt coil returns
* to vfo, the core's decoupled feed 0.2 V below VCC, which also sets Q3's DC V_CE.
XLout vfo q3c_pad coil l=85.8p
XLso rfout_pad rfout coil l=176.6p

.ends hiltor_fe
