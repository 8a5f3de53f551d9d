blk_core: the drawn core with its coils and lines, receive at full gain, 73.5 GHz
.include ../cells/hiltor_fe.spice
.param pd_dc=0 pd_hold=0 pd_run=0 txen_dc=0 txen_hold=0 txen_run=0 mode_on=1 mode_second=1 supply_from=1 supply_rise=1n
.include harness.inc

Vsrc esrc 0 dc 0 ac 1
Rsrc esrc ant 50
Rload rfout 0 50
Rtx tx 0 50

.control
* transducer gain, with the 50 ohm source and load as the only terminations
ac lin 1 73.5e9 73.5e9
let gain_db = db(2 * v(rfout))
print gain_db
.endc
.end
