model compress: both stages from the core's lna_in, a tone stepped in level from the input network's impedance
.include @HEADER@
.include @NETLIST@
.include @FRONT_END@
.param pd_dc=0 pd_hold=0 pd_run=0 txen_dc=0 txen_hold=0 txen_run=0 mode_on=@MODE@ mode_second=@MODE@ supply_from=1 supply_rise=1n
.include @HARNESS@

Rant ant 0 50
Rtx tx 0 50

* SOURCE
* Every level starts on a whole number of cycles, so the sum of the delayed sines stays one
* tone whose amplitude steps.
@LEVELS@
Rsrc esrc src1 @SOURCE_R@
Lsrc src1 src2 @SOURCE_L@
Csrc src2 xfe.lna_core @SOURCE_C@
Rhold xfe.lna_core 0 1g
Rload rfout 0 50

.control
* Gear integration: with the default method an off switch HBT stopped the first level step at
* fast_cold with a timestep too small once the drawn straps were estimated.
option method=gear
save v(esrc) v(xfe.lna_core) v(xfe.q1c) v(rfout)
tran 0.35p @STOP@ 0 0.7p
wrdata tone.txt v(esrc) v(xfe.lna_core) v(xfe.q1c) v(rfout)
.endc
.end
