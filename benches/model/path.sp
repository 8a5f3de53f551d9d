model path: the whole front end at 73.5 GHz, for the model's comparison
.include @HEADER@
.include @NETLIST@
.include @FRONT_END@
.param pd_dc=0 pd_hold=0 pd_run=0 txen_dc=0 txen_hold=0 txen_run=0 mode_on=@MODE@ mode_second=@MODE@ supply_from=1 supply_rise=1n
.include @HARNESS@

Vsrc esrc 0 dc 0 ac 1
Rsrc esrc ant 50 noisy=0
Rload rfout 0 50 noisy=0
Rtx tx 0 50

.control
ac lin 1 73.5e9 73.5e9
wrdata path_ac.txt v(rfout)
noise v(rfout) vsrc lin 1 73.5e9 73.5e9
wrdata path_noise.txt inoise_spectrum
.endc
.end
