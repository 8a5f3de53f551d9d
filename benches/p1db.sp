p1db: tone levels at ANT of -40 dBm for 14 ns, then -28, -25, -22, -19, -16 and -13 dBm for 8 ns each, full gain
.include ../cells/hiltor_fe.spice
.param pd_dc=0 pd_hold=0 pd_run=0 txen_dc=0 txen_hold=0 txen_run=0 mode_on=1 mode_second=1 supply_from=1 supply_rise=1n
.include harness.inc

* Each step starts on a whole number of cycles (1029 in 14 ns, 588 in 8 ns), so the sum stays
* one sine whose amplitude steps. The levels start at -28 dBm because Q3's collector feed, which
* holds its V_CE under 1.6 V at -16 dBm, puts P1dB near -25 dBm at tt.
Vlevel1 esrc s1 dc 0 sin(0 6.325m 73.5e9)
Vlevel2 s1 s2 dc 0 sin(0 18.854m 73.5e9 14n)
Vlevel3 s2 s3 dc 0 sin(0 10.387m 73.5e9 22n)
Vlevel4 s3 s4 dc 0 sin(0 14.672m 73.5e9 30n)
Vlevel5 s4 s5 dc 0 sin(0 20.725m 73.5e9 38n)
Vlevel6 s5 s6 dc 0 sin(0 29.275m 73.5e9 46n)
Vlevel7 s6 0 dc 0 sin(0 41.352m 73.5e9 54n)
Rsrc esrc ant 50
Rload rfout 0 50
Rtx tx 0 50

.control
save v(esrc) v(rfout) i(vsupply) l.xfe.xlq1.l1#branch l.xfe.xlout.l1#branch
save v(xfe.q1c) v(xfe.q1e) v(xfe.xcore.xstage2_mid) v(xfe.q3c) v(xfe.txn) v(xfe.rxn)
save v(xfe.xcore.xbias_pg) v(xfe.xcore.xbias_emitb) v(xfe.xcore.xbias_nb) v(xfe.xcore.xbias_po) v(xfe.xcore.vb1) v(xfe.xcore.vb2)
tran 0.35p 62n 0 0.7p
wrdata tran.txt v(esrc) v(rfout) i(vsupply) i(l.xfe.xlq1.l1) i(l.xfe.xlout.l1) v(xfe.q1c) v(xfe.q1e) v(xfe.xcore.xstage2_mid) v(xfe.q3c) v(xfe.txn) v(xfe.rxn) v(xfe.xcore.xbias_pg) v(xfe.xcore.xbias_emitb) v(xfe.xcore.xbias_nb) v(xfe.xcore.xbias_po) v(xfe.xcore.vb1) v(xfe.xcore.vb2)
.endc
.end
