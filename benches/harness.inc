* SUPPLY THROUGH THE PACKAGE
Vsupply supply 0 dc {vdd}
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
.nodeset v(xfe.xbias.nb)=0.77 v(xfe.xbias.pg)={vdd-0.9} v(xfe.xbias.po)={vdd-0.9} v(xfe.xbias.emitb)=0.05
.nodeset v(xfe.xbias.sense)={vdd} v(xfe.xbias.kick)={vdd}

* THERMAL START
* Every self-heated HBT's thermal node starts its operating point at 1 K. From 0 K an off or
* barely-on npn13G2 feeds NaN to ngspice's temperature limiter, which forgives only the first
* NaN of a run, so a deck with several analyses then fails at random.
.nodeset v(xfe.xstage1.xq1a.t)=1 v(xfe.xstage1.xq1b.t)=1 v(xfe.xstage2.xq2a.t)=1 v(xfe.xstage2.xq2b.t)=1
.nodeset v(xfe.xstage2.xq3a.t)=1 v(xfe.xstage2.xq3b.t)=1 v(xfe.xbias.xqa.t)=1 v(xfe.xbias.xqb1.t)=1
.nodeset v(xfe.xbias.xqb2.t)=1 v(xfe.xbias.xqb3.t)=1 v(xfe.xbias.xqb4.t)=1 v(xfe.xbias.xqb5.t)=1
.nodeset v(xfe.xbias.xqb6.t)=1 v(xfe.xbias.xqb7.t)=1 v(xfe.xbias.xqb8.t)=1 v(xfe.xbias.xqm1.t)=1
.nodeset v(xfe.xbias.xqm2.t)=1 v(xfe.xbias.xqm3.t)=1 v(xfe.xbias.xqm4.t)=1 v(xfe.xbias.xqm5.t)=1
.nodeset v(xfe.xbias.xqm6.t)=1 v(xfe.xbias.xqr1.t)=1 v(xfe.xbias.xqr2.t)=1
