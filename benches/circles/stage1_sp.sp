circles_sp: stage one of the extracted core from lna_in to q1c, and the network that drives lna_in
.include ../../cells/coil.spice
.include ../../cells/qwl.spice
.include stage1_common.inc

* PORTS
* Port 1 drives the core's lna_in pin and port 2 sits on q1c behind a DC block, in parallel with
* the collector coil and stage two, which the extracted core joins to q1c. Port 3 looks back into
* the input match and the switch, so S_3_3 is the source reflection that stage one sees.
V1 lna_in 0 dc 0 ac 1 portnum 1 z0 50
Cblock q1c q1c_port 1
V2 q1c_port 0 dc 0 ac 1 portnum 2 z0 50
V3 lna_source 0 dc 0 ac 1 portnum 3 z0 50

.control
sp lin 3 72e9 75e9
wrdata sp.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
