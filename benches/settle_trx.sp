settle_trx: transmit to receive at 5 ns (full gain) and 80 ns (low power), -40 dBm tone at ANT
.include ../cells/hiltor_fe.spice
.param pd_dc=0 pd_hold=0 pd_run=0 txen_dc=0 txen_hold={vdd} txen_run=0 mode_on=1 mode_second=0 supply_from=1 supply_rise=1n
.include harness.inc

Vsrc esrc 0 dc 0 ac 1 sin(0 6.325m 73.5e9)
Rsrc esrc ant 50
Rload rfout 0 50
Rtx tx 0 50

.control
save v(esrc) v(rfout) i(vsupply) l.xfe.xlq1.l1#branch l.xfe.xlout.l1#branch
save v(xfe.q1c) v(xfe.q1e) v(xfe.xcore.xstage2_mid) v(xfe.q3c) v(xfe.txn) v(xfe.rxn)
save v(xfe.xcore.xbias_pg) v(xfe.xcore.xbias_emitb) v(xfe.xcore.xbias_nb) v(xfe.xcore.xbias_po) v(xfe.xcore.vb1) v(xfe.xcore.vb2)

* REFERENCES
* The settled state's op and ac, full gain and then low power, before the transient. MODE is
* switched with alter, with no reset, and no operating point follows the transient: each of those
* brought the self-heating NaN back, and ngspice forgives only the first NaN of a run.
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

  alter vmode dc=0
end

* BOTH MODES IN ONE TRANSIENT
* TMAX is 0.35 ps: at 0.7 ps the trapezoidal steps read the tone 0.33 dB under the small-signal
* gain of the tuned output network at tt, more than the 0.3 dB that marks a run as unsettled.
tran 0.35p 135n 0 0.35p
wrdata tran.txt v(esrc) v(rfout) i(vsupply) i(l.xfe.xlq1.l1) i(l.xfe.xlout.l1) v(xfe.q1c) v(xfe.q1e) v(xfe.xcore.xstage2_mid) v(xfe.q3c) v(xfe.txn) v(xfe.rxn) v(xfe.xcore.xbias_pg) v(xfe.xcore.xbias_emitb) v(xfe.xcore.xbias_nb) v(xfe.xcore.xbias_po) v(xfe.xcore.vb1) v(xfe.xcore.vb2)
.endc
.end
