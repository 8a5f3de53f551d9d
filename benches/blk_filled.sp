blk_filled: supply current of the filled core at full gain, each coil and line as its DC resistance
.include ../cells/hiltor_core_filled.spice

Vsupply vcc 0 dc {vdd}
Vpd pd 0 dc 0
Vtxen txen 0 dc 0
Vmode mode 0 dc {vdd}
Xdut ant tx j txn rxn qtc qrc lna_in q1e q1c isin vf q2e q3c ocin vfo rfout vcc 0 pd txen mode hiltor_core_filled

* COIL, LINE AND STRAP RETURNS
Rq1 vf q1c 0.2
Rout vfo q3c 0.43
Rle q1e 0 0.03
Rqtc qtc 0 0.24
Rqrc qrc 0 0.24
Rq2e q2e 0 0.38
Risin q1c isin 1.8
Rocin q3c ocin 0.29
Rsh lna_in 0 0.3
Rarmt j txn 3.3
Rarmr j rxn 3.3
Rsrc ant 0 50
Rtx tx 0 50
Rload rfout 0 50

* BIAS AND THERMAL START, as in harness.inc
.nodeset v(xdut.xbias_pg)=0.6 v(xdut.xbias_po)=0.6 v(xdut.xbias_nb)=0.77
.nodeset v(xdut.xbias_sense)=1.5 v(xdut.xbias_kick)=1.5 v(xdut.xbias_emitb)=0.05
.nodeset v(xdut.xbias.pg)=0.6 v(xdut.xbias.po)=0.6 v(xdut.xbias.nb)=0.77
.nodeset v(xdut.xbias.sense)=1.5 v(xdut.xbias.kick)=1.5 v(xdut.xbias.emitb)=0.05
.nodeset v(xdut.xstage1_xq1a.t)=1 v(xdut.xstage1_xq1b.t)=1 v(xdut.xstage2_xq2a.t)=1 v(xdut.xstage2_xq2b.t)=1
.nodeset v(xdut.xstage2_xq3a.t)=1 v(xdut.xstage2_xq3b.t)=1 v(xdut.xbias_xqa.t)=1 v(xdut.xbias_xqb1.t)=1
.nodeset v(xdut.xbias_xqb2.t)=1 v(xdut.xbias_xqb3.t)=1 v(xdut.xbias_xqb4.t)=1 v(xdut.xbias_xqb5.t)=1
.nodeset v(xdut.xbias_xqb6.t)=1 v(xdut.xbias_xqb7.t)=1 v(xdut.xbias_xqb8.t)=1 v(xdut.xbias_xqm1.t)=1
.nodeset v(xdut.xbias_xqm2.t)=1 v(xdut.xbias_xqm3.t)=1 v(xdut.xbias_xqm4.t)=1 v(xdut.xbias_xqm5.t)=1
.nodeset v(xdut.xbias_xqm6.t)=1 v(xdut.xbias_xqr1.t)=1 v(xdut.xbias_xqr2.t)=1
.nodeset v(xdut.xstage1.xq1a.t)=1 v(xdut.xstage1.xq1b.t)=1 v(xdut.xstage2.xq2a.t)=1 v(xdut.xstage2.xq2b.t)=1
.nodeset v(xdut.xstage2.xq3a.t)=1 v(xdut.xstage2.xq3b.t)=1 v(xdut.xbias.xqa.t)=1 v(xdut.xbias.xqb1.t)=1
.nodeset v(xdut.xbias.xqb2.t)=1 v(xdut.xbias.xqb3.t)=1 v(xdut.xbias.xqb4.t)=1 v(xdut.xbias.xqb5.t)=1
.nodeset v(xdut.xbias.xqb6.t)=1 v(xdut.xbias.xqb7.t)=1 v(xdut.xbias.xqb8.t)=1 v(xdut.xbias.xqm1.t)=1
.nodeset v(xdut.xbias.xqm2.t)=1 v(xdut.xbias.xqm3.t)=1 v(xdut.xbias.xqm4.t)=1 v(xdut.xbias.xqm5.t)=1
.nodeset v(xdut.xbias.xqm6.t)=1 v(xdut.xbias.xqr1.t)=1 v(xdut.xbias.xqr2.t)=1
* The extraction drops the shunt devices' selft=0, so their thermal nodes get the same start.
.nodeset v(xdut.xswitch_xqt1.t)=1 v(xdut.xswitch_xqt2.t)=1 v(xdut.xswitch_xqt3.t)=1 v(xdut.xswitch_xqt4.t)=1
.nodeset v(xdut.xswitch_xqr1.t)=1 v(xdut.xswitch_xqr2.t)=1 v(xdut.xswitch_xqr3.t)=1 v(xdut.xswitch_xqr4.t)=1

.control
op
let supply_ma = -i(vsupply) * 1000
print supply_ma
.endc
.end
