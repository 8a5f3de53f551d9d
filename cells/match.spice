* QUARTER-WAVE ARMS
.param arm_tx_z0=37.33
.param arm_tx_ca=72.87f
.param arm_rx_z0=34.25
.param arm_rx_ca=40.34f
.param arm_cb=1f

* INPUT MATCH
.param coil_lg=2.77p
.param coil_lsh=63.26p
.param coil_le=3.49p

* INTERSTAGE
.param coil_lq1=30.94p

* OUTPUT MATCH
.param coil_lout=68.38p
.param coil_lso=167.55p
