tx_power: transmit, 73.5 GHz tone at TX of -10 dBm for 4 ns, then 0, 5, 8, 10, 13, 15, 17 and 19 dBm for 4 ns each
.include ../cells/hiltor_fe.spice
.param pd_dc=0 pd_hold=0 pd_run=0 txen_dc={vdd} txen_hold={vdd} txen_run={vdd} mode_on=1 mode_second=1 supply_from=1 supply_rise=1n
.include harness.inc

* TONE LEVELS
* Available power from the 50 ohm source, so E = sqrt(0.4 W * 10^(P/10)) peak. Each step starts on a
* whole number of cycles (294 in 4 ns), so the sum stays one sine whose amplitude steps. The levels
* above 15 dBm take the off group's V_CE past the npn13G2 vce_max of 1.6 V. They are there to find
* where its base-emitter junction starts to conduct.
Vlevel1 esrc s1 dc 0 sin(0 0.2 73.5e9)
Vlevel2 s1 s2 dc 0 sin(0 0.43246 73.5e9 4n)
Vlevel3 s2 s3 dc 0 sin(0 0.49222 73.5e9 8n)
Vlevel4 s3 s4 dc 0 sin(0 0.46398 73.5e9 12n)
Vlevel5 s4 s5 dc 0 sin(0 0.41134 73.5e9 16n)
Vlevel6 s5 s6 dc 0 sin(0 0.82508 73.5e9 20n)
Vlevel7 s6 s7 dc 0 sin(0 0.73148 73.5e9 24n)
Vlevel8 s7 s8 dc 0 sin(0 0.92088 73.5e9 28n)
Vlevel9 s8 0 dc 0 sin(0 1.15932 73.5e9 32n)
Rsrc esrc tx 50
Rant ant 0 50
Rload rfout 0 50

.control
save v(esrc) v(ant) i(vsupply) v(xfe.txn) v(xfe.rxn) v(xfe.xcore.bt) v(xfe.xcore.br)
save v(xfe.xcore.xswitch_bt1) v(xfe.xcore.xswitch_bt2) v(xfe.xcore.xswitch_bt3) v(xfe.xcore.xswitch_bt4)
* The off group's base currents, by the flat device names of the extracted core
save @q.xfe.xcore.xswitch_xqt1.qnpn13g2[ib] @q.xfe.xcore.xswitch_xqt2.qnpn13g2[ib] @q.xfe.xcore.xswitch_xqt3.qnpn13g2[ib] @q.xfe.xcore.xswitch_xqt4.qnpn13g2[ib]
tran 0.35p 36n 0 0.35p
wrdata tran.txt v(esrc) v(ant) i(vsupply) v(xfe.txn) v(xfe.rxn) v(xfe.xcore.bt) v(xfe.xcore.br) v(xfe.xcore.xswitch_bt1) v(xfe.xcore.xswitch_bt2) v(xfe.xcore.xswitch_bt3) v(xfe.xcore.xswitch_bt4) @q.xfe.xcore.xswitch_xqt1.qnpn13g2[ib] @q.xfe.xcore.xswitch_xqt2.qnpn13g2[ib] @q.xfe.xcore.xswitch_xqt3.qnpn13g2[ib] @q.xfe.xcore.xswitch_xqt4.qnpn13g2[ib]
.endc
.end
