.include coil.spice
.include qwl.spice
.include hiltor_core.spice

.subckt hiltor_fe ant tx rfout vcc gnd pd txen mode

Xcore ant tx j txn rxn lna_in q1e q1c vf q3c rfcore vcc gnd pd txen mode hiltor_core

* QUARTER-WAVE ARMS
* Each off group is already 42 fF, so the line keeps only 1 fF of its own at the device end.
XLtx j txn qwl cb=1f
XLrx j rxn qwl cb=1f

* STRAP ESTIMATES
* Magic extracts no inductance, so each core strap that carries RF current gets a series coil from
* the length that layout/core.py draws (about 0.45 pH per um of top metal over ground), and the
* discrete coil behind it is shorter by the same amount.
XSq1e q1e q1e_pad coil l=3p
XSin lna_in lna_pad coil l=5p
XSvf vf vf_pad coil l=5p
XSq1c q1c q1c_pad coil l=5p
XSq3c q3c q3c_pad coil l=5p
XSout rfcore rfout_pad coil l=5p

* INPUT MATCH
* The shunt coil sets the 32 ohm noise optimum of Q1, and Le is little more than a ground strap.
XLg rxn lna_pad coil l=10.5p
XLsh lna_pad gnd coil l=80.3p
XLe q1e_pad gnd coil l=7p

* INTERSTAGE
XLq1 vf_pad q1c_pad coil l=8.6p

* OUTPUT MATCH
* The shunt coil leaves the output node a little capacitive, and the series coil turns the
* 200 ohm of the cascode and its damping load down to 50 ohm.
XLout vcc q3c_pad coil l=109p
XLso rfout_pad rfout coil l=169p

.ends hiltor_fe
