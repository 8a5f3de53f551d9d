blk_driver: switch driver into the shunt-group base network, TXEN raised at 5 ns and lowered at 35 ns
.include neighbours.inc

Vsupply vcc 0 dc {vdd}

* CONTROL PINS
Vpd pd_drive 0 dc 0
Rpd pd_drive pd 500
Vtxen txen_drive 0 dc 0 pwl(0 0 5n 0 5.1n {vdd} 35n {vdd} 35.1n 0)
Rtxen txen_drive txen 500

Xdriver bt br pd txen vcc 0 swdrv
XCwbt bt 0 cparasitic c=3f
XCwbr br 0 cparasitic c=3f
Xswitch txn rxn bt br qtc qrc 0 spdt

* ARMS AND TERMINATIONS
Xarms ant_pad tx_pad rxn_pad txn rxn qtc qrc 0 arms
Rant ant_pad 0 50
Rtx tx_pad 0 50
Rrx rxn_pad 0 50

.control
tran 10p 65n 0 20p

* LEVELS AND THRESHOLDS
meas tran vdd_level find v(vcc) at=1n
let half = vdd_level / 2
meas tran bt_on find v(bt) at=4.9n
meas tran br_on find v(br) at=34.9n
meas tran bt_final find v(bt) at=64.9n
let br_high = 0.9 * br_on
let bt_high = 0.9 * bt_final
let bt_low = 0.1 * bt_on
let br_low = 0.1 * br_on

* EDGES
meas tran txen_rise when v(txen)=$&half rise=1
meas tran txen_fall when v(txen)=$&half fall=1
meas tran br_up when v(br)=$&br_high rise=1 td=5n
meas tran bt_down when v(bt)=$&bt_low fall=1 td=5n
meas tran bt_up when v(bt)=$&bt_high rise=1 td=35n
meas tran br_down when v(br)=$&br_low fall=1 td=35n

* WORSE GROUP OF EACH
let on_r = (br_up - txen_rise) * 1e9
let on_t = (bt_up - txen_fall) * 1e9
let off_t = (bt_down - txen_rise) * 1e9
let off_r = (br_down - txen_fall) * 1e9
let t_on = on_r
if on_t > on_r
  let t_on = on_t
end
let t_off = off_t
if off_r > off_t
  let t_off = off_r
end
echo "t_on_ns = $&t_on"
echo "t_off_ns = $&t_off"
.endc
.end
