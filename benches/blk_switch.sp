blk_switch: shunt switch with both quarter-wave arms and their straps, ANT rxn_pad TX as ports 1 2 3
.include neighbours.inc

Xarms ant_pad tx_pad rxn_pad txn rxn qtc qrc 0 arms
Xdut txn rxn bt br qtc qrc 0 spdt

* BASE DRIVE
* Each line is fed from the supply through the driver's 82 ohm source resistor while its group
* is on, and held at ground through the 0.5 kohm pull-down NMOS while it is off. The 1 mohm and
* 1 Tohm resistors stand in for the driver's PMOS and NMOS switches.
Vbt supply_t 0 dc {vdd}
Rpmos_t supply_t src_t 1m
XRst src_t bt 0 rppd w=4u l=1u
Rnmos_t bt 0 1T
Vbr supply_r 0 dc {vdd}
Rpmos_r supply_r src_r 1T
XRsr src_r br 0 rppd w=4u l=1u
Rnmos_r br 0 500

* PORTS
* The receive port sits on the rxn pad, where the arm meets the input match.
Vant ant_pad 0 dc 0 ac 1 portnum 1 z0 50
Vrx rxn_pad 0 dc 0 ac 1 portnum 2 z0 50
Vtx tx_pad 0 dc 0 ac 1 portnum 3 z0 50

.control
* RECEIVE, QT ON
* The receive arm feeds the noise match of stage one, not a 50 ohm load, so its loss is taken
* as available loss (its share of the noise figure). rx_loss_50_db is the loss into 50 ohm.
sp lin 1 73.5e9 73.5e9
let rx_loss = -10*log10(mag(S_2_1)^2/(1 - mag(S_2_2)^2))
let rx_loss_50 = -db(S_2_1)
let iso = -db(S_3_1)
echo "rx_loss_db = $&rx_loss"
echo "rx_loss_50_db = $&rx_loss_50"
echo "iso_db = $&iso"

* TRANSMIT, QR ON
alter Rpmos_t = 1T
alter Rnmos_t = 500
alter Rpmos_r = 1m
alter Rnmos_r = 1T
sp lin 1 73.5e9 73.5e9
let tx_loss = -db(S_1_3)
echo "tx_loss_db = $&tx_loss"
.endc
.end
