check: one 50 ohm quarter-wave section
.include ../cells/qwl.spice

* S-PARAMETER COPY
Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
Xline_sp p1 p2 qwl

* TRANSIENT COPY
Vsrc esrc 0 dc 0 sin(0 6.32m 73.5e9)
Rsrc esrc in 50
Xline_tran in out qwl
Rload out 0 50

.control
sp lin 299 1e9 150e9
wrdata sp.txt S_1_1 S_1_2 S_2_1 S_2_2
save v(esrc) v(out)
tran 0.35p 2n 0 0.7p
wrdata tran.txt v(esrc) v(out)
.endc
.end
