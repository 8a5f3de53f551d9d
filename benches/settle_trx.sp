settle_trx: transmit to receive at 5 ns, -40 dBm tone at ANT, both modes
.include ../cells/hiltor_fe.spice
.param pd_dc=0 pd_start=0 txen_dc=0 txen_start={vdd} mode_on=1
.include harness.inc

Vsrc esrc 0 dc 0 ac 1 sin(0 6.325m 73.5e9)
Rsrc esrc ant 50
Rload rfout 0 50
Rtx tx 0 50

.control
save v(esrc) v(rfout) i(vsupply) l.xfe.xlq1.l1#branch l.xfe.xlout.l1#branch
save v(xfe.q1c) v(xfe.q1e) v(xfe.xstage2.mid) v(xfe.q3c) v(xfe.txn) v(xfe.rxn)
save v(xfe.xbias.pg) v(xfe.xbias.emitb) v(xfe.xbias.nb) v(xfe.xbias.po) v(xfe.vb1) v(xfe.vb2)

* full gain first, then MODE low; the reference is the settled state's op and ac
foreach mode full low
  op
  let isupply = i(vsupply)
  let iq1 = i(l.xfe.xlq1.l1)
  let iq3 = i(l.xfe.xlout.l1)
  set name = op_{$mode}.txt
  print isupply > $name
  print iq1 >> $name
  print iq3 >> $name

  ac lin 1 73.5e9 73.5e9
  set name = ac_{$mode}.txt
  wrdata $name v(rfout)

  tran 0.35p 60n 0 0.7p
  set name = tran_{$mode}.txt
  wrdata $name v(esrc) v(rfout) i(vsupply) i(l.xfe.xlq1.l1) i(l.xfe.xlout.l1) v(xfe.q1c) v(xfe.q1e) v(xfe.xstage2.mid) v(xfe.q3c) v(xfe.txn) v(xfe.rxn) v(xfe.xbias.pg) v(xfe.xbias.emitb) v(xfe.xbias.nb) v(xfe.xbias.po) v(xfe.vb1) v(xfe.vb2)

  alterparam mode_on=0
  reset
end
.endc
.end
