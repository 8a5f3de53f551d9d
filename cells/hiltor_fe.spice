.include coil.spice
.include qwl.spice
.include match.spice
.include hiltor_core.spice

.subckt hiltor_fe ant_pad tx_pad out vcc gnd pd txen mode

Xcore ant tx j txn rxn qtc qrc lna_in q1e q1c isin vf q2e q3c ocin vfo rfout vcc gnd pd txen mode hiltor_core

* STRAP ESTIMATES
* Magic extracts no inductance, so layout/core.py writes a series coil for every RF path and
* own-pin return from the geometry it draws. A core pin P with an estimate in front of it
* reaches P_pad, where the coil or line lands.
.include straps.spice

* QUARTER-WAVE ARMS
* Each arm's device end holds the off group and its drawn arm, so the sections carry only 1 fF of
* their own there. The TX section runs at 37 ohm and the RX section at 34 ohm, which trades
* transmit loss against receive gain and noise at slow_hot.
XLtx j txn_pad qwl z0={arm_tx_z0} ca={arm_tx_ca} cb={arm_cb}
XLrx j rxn_pad qwl z0={arm_rx_z0} ca={arm_rx_ca} cb={arm_cb}

* INPUT MATCH
* The shunt coil sets the noise optimum of Q1, and Le is little more than a ground strap.
XLg rxn_pad lna_pad coil l={coil_lg}
XLsh lna_pad gnd coil l={coil_lsh}
XLe q1e_pad gnd coil l={coil_le}

* INTERSTAGE
* With the drawn interstage run in series, the coil tunes Q2's input near the band.
XLq1 vf_pad q1c_pad coil l={coil_lq1}

* OUTPUT MATCH
* The shunt coil leaves the output node a little capacitive, and the series coil turns the
* output resistance of the cascode and its damping load down to 50 ohm. The shunt coil returns
* to vfo, the core's decoupled feed 0.2 V below VCC, which also sets Q3's DC V_CE.
XLout vfo_pad q3c_pad coil l={coil_lout}
XLso rfout_pad out coil l={coil_lso}

.ends hiltor_fe
