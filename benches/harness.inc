* SUPPLY THROUGH THE PACKAGE
* The transient ramps the supply from supply_from times vdd to vdd in supply_rise.
Vsupply supply 0 dc {vdd} pwl(0 {vdd*supply_from} {supply_rise} {vdd})
Lpackage supply package 0.5n
Rpackage package vcc 0.3

* CONTROL PINS
* dc is the settled state for op, ac, sp and noise. The transient holds each pin at its _hold
* level, steps it to _run at 5 ns, back to _hold at 60 ns and to _run again at 80 ns, and MODE
* steps from mode_on to mode_second at 62 ns, so one transient carries both modes.
Vpd pd_drive 0 dc {pd_dc} pwl(0 {pd_hold} 5n {pd_hold} 5.1n {pd_run} 60n {pd_run} 60.1n {pd_hold} 80n {pd_hold} 80.1n {pd_run})
Rpd pd_drive pd 500
Vtxen txen_drive 0 dc {txen_dc} pwl(0 {txen_hold} 5n {txen_hold} 5.1n {txen_run} 60n {txen_run} 60.1n {txen_hold} 80n {txen_hold} 80.1n {txen_run})
Rtxen txen_drive txen 500
Vmode mode_drive 0 dc {vdd*mode_on} pwl(0 {vdd*mode_on} 62n {vdd*mode_on} 62.1n {vdd*mode_second})
Rmode mode_drive mode 500

Xfe ant tx rfout vcc 0 pd txen mode hiltor_fe

* BIAS CORE START
* The operating point starts near the core's on state. Plain Newton iteration from zero found a
* dead core at slow_cold; the release from power-down is shown by settle_pd, not by this.
* Each node is set by its flat name in the extracted core and by its name in the schematic. The
* values are plain numbers, because ngspice refuses a nodeset on a missing node whose value is an
* expression.
.nodeset v(xfe.xcore.xbias_pg)=0.6 v(xfe.xcore.xbias_po)=0.6 v(xfe.xcore.xbias_nb)=0.77
.nodeset v(xfe.xcore.xbias_sense)=1.5 v(xfe.xcore.xbias_kick)=1.5 v(xfe.xcore.xbias_emitb)=0.05
.nodeset v(xfe.xcore.xbias.pg)=0.6 v(xfe.xcore.xbias.po)=0.6 v(xfe.xcore.xbias.nb)=0.77
.nodeset v(xfe.xcore.xbias.sense)=1.5 v(xfe.xcore.xbias.kick)=1.5 v(xfe.xcore.xbias.emitb)=0.05

* THERMAL START
* Every self-heated HBT's thermal node starts its operating point at 1 K. From 0 K an off or
* barely-on npn13G2 feeds NaN to ngspice's temperature limiter, which forgives only the first
* NaN of a run, so a deck with several analyses then fails at random.
.nodeset v(xfe.xcore.xstage1_xq1a.t)=1 v(xfe.xcore.xstage1_xq1b.t)=1 v(xfe.xcore.xstage2_xq2a.t)=1 v(xfe.xcore.xstage2_xq2b.t)=1
.nodeset v(xfe.xcore.xstage2_xq3a.t)=1 v(xfe.xcore.xstage2_xq3b.t)=1 v(xfe.xcore.xbias_xqa.t)=1 v(xfe.xcore.xbias_xqb1.t)=1
.nodeset v(xfe.xcore.xbias_xqb2.t)=1 v(xfe.xcore.xbias_xqb3.t)=1 v(xfe.xcore.xbias_xqb4.t)=1 v(xfe.xcore.xbias_xqb5.t)=1
.nodeset v(xfe.xcore.xbias_xqb6.t)=1 v(xfe.xcore.xbias_xqb7.t)=1 v(xfe.xcore.xbias_xqb8.t)=1 v(xfe.xcore.xbias_xqm1.t)=1
.nodeset v(xfe.xcore.xbias_xqm2.t)=1 v(xfe.xcore.xbias_xqm3.t)=1 v(xfe.xcore.xbias_xqm4.t)=1 v(xfe.xcore.xbias_xqm5.t)=1
.nodeset v(xfe.xcore.xbias_xqm6.t)=1 v(xfe.xcore.xbias_xqr1.t)=1 v(xfe.xcore.xbias_xqr2.t)=1
.nodeset v(xfe.xcore.xstage1.xq1a.t)=1 v(xfe.xcore.xstage1.xq1b.t)=1 v(xfe.xcore.xstage2.xq2a.t)=1 v(xfe.xcore.xstage2.xq2b.t)=1
.nodeset v(xfe.xcore.xstage2.xq3a.t)=1 v(xfe.xcore.xstage2.xq3b.t)=1 v(xfe.xcore.xbias.xqa.t)=1 v(xfe.xcore.xbias.xqb1.t)=1
.nodeset v(xfe.xcore.xbias.xqb2.t)=1 v(xfe.xcore.xbias.xqb3.t)=1 v(xfe.xcore.xbias.xqb4.t)=1 v(xfe.xcore.xbias.xqb5.t)=1
.nodeset v(xfe.xcore.xbias.xqb6.t)=1 v(xfe.xcore.xbias.xqb7.t)=1 v(xfe.xcore.xbias.xqb8.t)=1 v(xfe.xcore.xbias.xqm1.t)=1
.nodeset v(xfe.xcore.xbias.xqm2.t)=1 v(xfe.xcore.xbias.xqm3.t)=1 v(xfe.xcore.xbias.xqm4.t)=1 v(xfe.xcore.xbias.xqm5.t)=1
.nodeset v(xfe.xcore.xbias.xqm6.t)=1 v(xfe.xcore.xbias.xqr1.t)=1 v(xfe.xcore.xbias.xqr2.t)=1

* The extraction drops the shunt devices' selft=0, so their thermal nodes get the same start.
.nodeset v(xfe.xcore.xswitch_xqt1.t)=1 v(xfe.xcore.xswitch_xqt2.t)=1 v(xfe.xcore.xswitch_xqt3.t)=1 v(xfe.xcore.xswitch_xqt4.t)=1
.nodeset v(xfe.xcore.xswitch_xqr1.t)=1 v(xfe.xcore.xswitch_xqr2.t)=1 v(xfe.xcore.xswitch_xqr3.t)=1 v(xfe.xcore.xswitch_xqr4.t)=1
