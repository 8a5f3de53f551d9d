model stages: both stages from the core's lna_in to RFOUT, driven by the input network's output impedance
.include @HEADER@
.include @NETLIST@
.include @FRONT_END@
.param pd_dc=0 pd_hold=0 pd_run=0 txen_dc=0 txen_hold=0 txen_run=0 mode_on=@MODE@ mode_second=@MODE@ supply_from=1 supply_rise=1n
.include @HARNESS@

* The switch and the input match stay in place on their side of the cut, terminated.
Rant ant 0 50
Rtx tx 0 50

* SOURCE
* A noiseless resistor with a coil or a capacitor, set to the output impedance of the switch
* and input match at 73.5 GHz, so stage one sees its own source in the path.
Vsrc esrc 0 dc 0 ac 1
Rsrc esrc src1 @SOURCE_R@ noisy=0
Lsrc src1 src2 @SOURCE_L@
Csrc src2 xfe.lna_core @SOURCE_C@
Rhold xfe.lna_core 0 1g noisy=0
Rload rfout 0 50 noisy=0

.control
noise v(rfout) vsrc lin 1 73.5e9 73.5e9 1
set filetype=ascii
write noise.raw all
.endc
.end
