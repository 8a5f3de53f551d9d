model blocks: the path cut at rxn and at the core's lna_in, test currents at the block pins
.include @HEADER@
.include @NETLIST@
.include @FRONT_END@
.param pd_dc=0 pd_hold=0 pd_run=0 txen_dc=0 txen_hold=0 txen_run=0 mode_on=@MODE@ mode_second=@MODE@ supply_from=1 supply_rise=1n
.include @HARNESS@

* SWITCH, ANT TO RXN
Vant esrc 0 dc 0 ac 0
Rant esrc ant 50 noisy=0
Rtx tx 0 50
Iant 0 ant dc 0 ac 0
Irxn 0 xfe.rxn_pad dc 0 ac 0

* INPUT MATCH, RXN TO LNA_IN
Imatch 0 xfe.rxn_match dc 0 ac 0
Ilna 0 xfe.lna_in dc 0 ac 0

* STAGES, CORE LNA_IN TO RFOUT
* The core's input holds no DC path of its own once cut, so 1 Gohm keeps it at ground.
Rhold xfe.lna_core 0 1g
Rload rfout 0 50
Icore 0 xfe.lna_core dc 0 ac 0
Iq1c 0 xfe.q1c dc 0 ac 0
Iout 0 rfout dc 0 ac 0

* THERMAL NODES AND BIAS NETS
Iheat1a 0 xfe.xcore.xstage1_xq1a.t dc 0 ac 0
Iheat1b 0 xfe.xcore.xstage1_xq1b.t dc 0 ac 0
Iheat2a 0 xfe.xcore.xstage2_xq2a.t dc 0 ac 0
Iheat2b 0 xfe.xcore.xstage2_xq2b.t dc 0 ac 0
Ivb1 0 xfe.xcore.vb1 dc 0 ac 0
Ivb2 0 xfe.xcore.vb2 dc 0 ac 0

.control
op
let iq1 = i(l.xfe.xlq1.l1)
let iq3 = i(l.xfe.xlout.l1)
let rise1 = v(xfe.xcore.xstage1_xq1a.t)
let rise2 = v(xfe.xcore.xstage2_xq2a.t)
print iq1 iq3 rise1 rise2 > op.txt

* one test current at a time
foreach source iant irxn imatch ilna icore iq1c iout
  alter $source acmag=1
  ac lin 1 73.5e9 73.5e9
  wrdata ac_{$source}.txt v(ant) v(xfe.rxn_pad) v(xfe.rxn_match) v(xfe.lna_in) v(xfe.lna_core) v(xfe.q1c) v(rfout)
  alter $source acmag=0
end

* near DC and near the thermal pole
foreach pair heat1 heat2
  alter i{$pair}a acmag=1
  alter i{$pair}b acmag=1
  ac lin 3 1e3 3e7
  wrdata lf_{$pair}.txt v(xfe.xcore.xstage1_xq1a.t) v(xfe.xcore.xstage2_xq2a.t) l.xfe.xlq1.l1#branch l.xfe.xlout.l1#branch
  alter i{$pair}a acmag=0
  alter i{$pair}b acmag=0
end
foreach source ivb1 ivb2
  alter $source acmag=1
  ac lin 3 1e3 3e7
  wrdata lf_{$source}.txt v(xfe.xcore.vb1) v(xfe.xcore.vb2)
  alter $source acmag=0
end

alter vant acmag=1
noise v(xfe.rxn_pad) vant lin 1 73.5e9 73.5e9
wrdata noise_switch.txt inoise_spectrum
.endc
.end
