supply: supply current at full gain, low power, transmit and power-down, no signal
.include ../cells/hiltor_fe.spice
.param pd_dc=0 pd_hold=0 pd_run=0 txen_dc=0 txen_hold=0 txen_run=0 mode_on=1 mode_second=1 supply_from=1 supply_rise=1n
.include harness.inc

Rsrc ant 0 50
Rload rfout 0 50
Rtx tx 0 50

.control
* Power-down comes last because its operating point, with every HBT at zero current, is the one
* that can meet the self-heating NaN, and ngspice forgives only the first NaN of a run.
op
let isupply_full = -i(vsupply)
print isupply_full > op.txt

alter vmode dc=0
op
let isupply_low = -i(vsupply)
print isupply_low >> op.txt

* The pins swing to VCC, which the control section reads from the supply node.
let vpin = v(supply)
alter vmode dc=vpin
alter vtxen dc=vpin
op
let isupply_tx = -i(vsupply)
print isupply_tx >> op.txt

let vpin = v(supply)
alter vtxen dc=0
alter vpd dc=vpin
op
let isupply_pd = -i(vsupply)
print isupply_pd >> op.txt
.endc
.end
