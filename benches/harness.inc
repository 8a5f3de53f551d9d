* SUPPLY THROUGH THE PACKAGE
Vsupply supply 0 dc {vdd}
Lpackage supply package 0.5n
Rpackage package vcc 0.3

* CONTROL PINS
* dc is the settled state for op, ac, sp and noise; the pwl is the transient's, with its edge at 5 ns
Vpd pd_drive 0 dc {pd_dc} pwl(0 {pd_start} 5n {pd_start} 5.1n {pd_dc})
Rpd pd_drive pd 500
Vtxen txen_drive 0 dc {txen_dc} pwl(0 {txen_start} 5n {txen_start} 5.1n {txen_dc})
Rtxen txen_drive txen 500
Vmode mode_drive 0 dc {vdd*mode_on}
Rmode mode_drive mode 500

Xfe ant tx rfout vcc 0 pd txen mode hiltor_fe
