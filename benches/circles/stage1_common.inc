* SUPPLY AND CONTROL PINS
* Receive at full gain, settled, with the supply through the package estimate.
Vsupply supply 0 dc {vdd}
Lpackage supply package 0.5n
Rpackage package vcc 0.3
Vpd pd_drive 0 dc 0
Rpd pd_drive pd 500
Vtxen txen_drive 0 dc 0
Rtxen txen_drive txen 500
Vmode mode_drive 0 dc {vdd}
Rmode mode_drive mode 500

* CORE
* The input match ends on lna_source, not on the core's lna_in pin, so stage one and the network
* that drives it can be measured apart: the generated strap in front of lna_in starts there.
* Every other coil, line and strap is that of cells/hiltor_fe.spice.
.include ../../cells/match.spice
.include ../straps.inc
Xcore ant tx j txn rxn qtc qrc lna_in q1e q1c isin vf q2e q3c ocin vfo rfcore vcc 0 pd txen mode hiltor_core
Xstraps ant ant_pad tx tx_pad txn txn_pad rxn rxn_pad qtc qrc lna_source lna_pad q1e q1e_pad
+ q1c q1c_pad isin q2e q3c q3c_pad ocin rfcore rfout_pad vf vf_pad vfo vfo_pad 0 straps
XLtx j txn_pad qwl z0={arm_tx_z0} ca={arm_tx_ca} cb={arm_cb}
XLrx j rxn_pad qwl z0={arm_rx_z0} ca={arm_rx_ca} cb={arm_cb}
XLg rxn_pad lna_pad coil l={coil_lg}
XLsh lna_pad 0 coil l={coil_lsh}
XLe q1e_pad 0 coil l={coil_le}
XLq1 vf_pad q1c_pad coil l={coil_lq1}
XLout vfo_pad q3c_pad coil l={coil_lout}
XLso rfout_pad rfout coil l={coil_lso}

* TERMINATIONS
Rant ant_pad 0 50
Rtx tx_pad 0 50
Rload rfout 0 50 noisy=0

* BIAS CORE START
* Flat names of the extracted core, as in benches/harness.inc.
.nodeset v(xcore.xbias_pg)=0.6 v(xcore.xbias_po)=0.6 v(xcore.xbias_nb)=0.77
.nodeset v(xcore.xbias_sense)=1.5 v(xcore.xbias_kick)=1.5 v(xcore.xbias_emitb)=0.05

* THERMAL START
.nodeset v(xcore.xstage1_xq1a.t)=1 v(xcore.xstage1_xq1b.t)=1 v(xcore.xstage2_xq2a.t)=1 v(xcore.xstage2_xq2b.t)=1
.nodeset v(xcore.xstage2_xq3a.t)=1 v(xcore.xstage2_xq3b.t)=1 v(xcore.xbias_xqa.t)=1 v(xcore.xbias_xqb1.t)=1
.nodeset v(xcore.xbias_xqb2.t)=1 v(xcore.xbias_xqb3.t)=1 v(xcore.xbias_xqb4.t)=1 v(xcore.xbias_xqb5.t)=1
.nodeset v(xcore.xbias_xqb6.t)=1 v(xcore.xbias_xqb7.t)=1 v(xcore.xbias_xqb8.t)=1 v(xcore.xbias_xqm1.t)=1
.nodeset v(xcore.xbias_xqm2.t)=1 v(xcore.xbias_xqm3.t)=1 v(xcore.xbias_xqm4.t)=1 v(xcore.xbias_xqm5.t)=1
.nodeset v(xcore.xbias_xqm6.t)=1 v(xcore.xbias_xqr1.t)=1 v(xcore.xbias_xqr2.t)=1
.nodeset v(xcore.xswitch_xqt1.t)=1 v(xcore.xswitch_xqt2.t)=1 v(xcore.xswitch_xqt3.t)=1 v(xcore.xswitch_xqt4.t)=1
.nodeset v(xcore.xswitch_xqr1.t)=1 v(xcore.xswitch_xqr2.t)=1 v(xcore.xswitch_xqr3.t)=1 v(xcore.xswitch_xqr4.t)=1
