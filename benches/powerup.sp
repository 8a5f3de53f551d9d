powerup: VCC ramps from 0 to its corner value in 1 us with PD low, receive at full gain
.include ../cells/hiltor_fe.spice
.param pd_dc=0 pd_hold=0 pd_run=0 txen_dc=0 txen_hold=0 txen_run=0 mode_on=1 mode_second=1 supply_from=0 supply_rise=1u
.include harness.inc

* The control pins hold their levels through the ramp, as from a controller that is powered first.
Rsrc ant 0 50
Rload rfout 0 50
Rtx tx 0 50

.control
* the settled currents at the full supply
op
let iq1 = i(l.xfe.xlq1.l1)
let iq3 = i(l.xfe.xlout.l1)
print iq1 > op.txt
print iq3 >> op.txt

* Gear integration: with the default method a switch HBT stopped the ramp at slow_hot with a
* timestep too small. The deck carries no tone, so its loss does not matter here.
option method=gear
save l.xfe.xlq1.l1#branch l.xfe.xlout.l1#branch
tran 1n 1.6u 0 2n
wrdata tran.txt i(l.xfe.xlq1.l1) i(l.xfe.xlout.l1)
.endc
.end
