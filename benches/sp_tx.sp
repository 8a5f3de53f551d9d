sp_tx: transmit, ANT RFOUT TX as ports 1 2 3
.include ../cells/hiltor_fe.spice
.param pd_dc=0 pd_hold=0 pd_run=0 txen_dc={vdd} txen_hold={vdd} txen_run={vdd} mode_on=1 mode_second=1 supply_from=1 supply_rise=1n
.include harness.inc

Vant ant 0 dc 0 ac 1 portnum 1 z0 50
Vout rfout 0 dc 0 ac 1 portnum 2 z0 50
Vtx tx 0 dc 0 ac 1 portnum 3 z0 50

.control
sp lin 299 1e9 150e9
wrdata sp.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
