* Lumped coil, Q = 15 at 73.5 GHz
* cend is the winding and pad capacitance at each end, about 5 fF per 100 pH
.subckt coil a b l=100p cend={l*5e-5}
C1 a 0 {cend}
L1 a m {l}
R1 m b {461.8141200776e9*l/15}
C2 b 0 {cend}
.ends coil
