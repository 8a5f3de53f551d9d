p1db: three 20 ns tone levels at ANT (-40, -18, -16 dBm), full gain
.include ../cells/hiltor_fe.spice
.param pd_dc=0 pd_hold=0 pd_run=0 txen_dc=0 txen_hold=0 txen_run=0 mode_on=1 mode_second=1
.include harness.inc

* Each step starts on a whole number of cycles (1470 per 20 ns), so the sum stays one sine.
Vlevel1 esrc s1 dc 0 sin(0 6.325m 73.5e9)
Vlevel2 s1 s2 dc 0 sin(0 73.30m 73.5e9 20n)
Vlevel3 s2 0 dc 0 sin(0 20.62m 73.5e9 40n)
Rsrc esrc ant 50
Rload rfout 0 50
Rtx tx 0 50

.control
save v(esrc) v(rfout) i(vsupply) l.xfe.xlq1.l1#branch l.xfe.xlout.l1#branch
save v(xfe.q1c) v(xfe.q1e) v(xfe.xstage2.mid) v(xfe.q3c) v(xfe.txn) v(xfe.rxn)
save v(xfe.xbias.pg) v(xfe.xbias.emitb) v(xfe.xbias.nb) v(xfe.xbias.po) v(xfe.vb1) v(xfe.vb2)
tran 0.35p 60n 0 0.7p
wrdata tran.txt v(esrc) v(rfout) i(vsupply) i(l.xfe.xlq1.l1) i(l.xfe.xlout.l1) v(xfe.q1c) v(xfe.q1e) v(xfe.xstage2.mid) v(xfe.q3c) v(xfe.txn) v(xfe.rxn) v(xfe.xbias.pg) v(xfe.xbias.emitb) v(xfe.xbias.nb) v(xfe.xbias.po) v(xfe.vb1) v(xfe.vb2)
.endc
.end
