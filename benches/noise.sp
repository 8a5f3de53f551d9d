noise: receive at full gain, spot noise at 73.5 GHz
.include ../cells/hiltor_fe.spice
.param pd_dc=0 pd_hold=0 pd_run=0 txen_dc=0 txen_hold=0 txen_run=0 mode_on=1 mode_second=1 supply_from=1 supply_rise=1n
.include harness.inc

* source and load noiseless, so every noise in the output is the front end's own
Vsrc esrc 0 dc 0 ac 1
Rsrc esrc ant 50 noisy=0
Rload rfout 0 50 noisy=0
Rtx tx 0 50

.control
noise v(rfout) vsrc lin 1 73.5e9 73.5e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
