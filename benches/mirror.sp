mirror: stage currents from the bias mirror, receive at full gain
.include ../cells/hiltor_fe.spice
.param pd_dc=0 pd_hold=0 pd_run=0 txen_dc=0 txen_hold=0 txen_run=0 mode_on=1 mode_second=1 supply_from=1 supply_rise=1n
.include harness.inc

Rsrc ant 0 50
Rload rfout 0 50
Rtx tx 0 50

.control
save l.xfe.xlq1.l1#branch l.xfe.xlout.l1#branch
tran 5p 10n 0 20p
wrdata tran.txt i(l.xfe.xlq1.l1) i(l.xfe.xlout.l1)
.endc
.end
