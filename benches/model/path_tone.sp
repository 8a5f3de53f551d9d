model path tone: the whole front end, a tone at ANT stepped in level, for the compression curve
.include @HEADER@
.include @NETLIST@
.include @FRONT_END@
.param pd_dc=0 pd_hold=0 pd_run=0 txen_dc=0 txen_hold=0 txen_run=0 mode_on=@MODE@ mode_second=@MODE@ supply_from=1 supply_rise=1n
.include @HARNESS@

@LEVELS@
Rsrc esrc ant 50
Rload rfout 0 50
Rtx tx 0 50

.control
save v(esrc) v(rfout)
tran 0.35p @STOP@ 0 0.7p
wrdata tone.txt v(esrc) v(rfout)
.endc
.end
