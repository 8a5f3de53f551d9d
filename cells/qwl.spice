* Lumped quarter-wave section at 73.5 GHz, Q = 15
* ca and cb are the end capacitors left after a shunt device's own capacitance is taken out
.subckt qwl a b z0=50 ca={1/(461.8141200776e9*z0)} cb={1/(461.8141200776e9*z0)}
C1 a 0 {ca}
L1 a m {z0/(461.8141200776e9)}
R1 m b {z0/15}
C2 b 0 {cb}
.ends qwl
