* Lumped coil, Q = 15 at 73.5 GHz
* cend is the winding and pad capacitance at each end, about 5 fF per 100 pH. rdc is the drawn
* metal's own resistance, about 5 mohm per pH for a 5 um TopMetal2 winding at 0.45 pH per um.
* The rest of the 73.5 GHz loss sits in R1 across L2, which shorts at DC, so a coil that carries
* bias drops only rdc. R1 and L2 share their corner at 73.5 GHz, and L1 takes up the reactance
* that the pair adds there, so the coil reads exactly l and Q = 15 at 73.5 GHz.
.subckt coil a b l=100p cend={l*5e-5} rdc={l*5e9}
C1 a 0 {cend}
L1 a m {l-max(461.8141200776e9*l/15-rdc,1e-6)/461.8141200776e9}
R1 m n {2*max(461.8141200776e9*l/15-rdc,1e-6)}
L2 m n {2*max(461.8141200776e9*l/15-rdc,1e-6)/461.8141200776e9}
R2 n b {rdc}
C2 b 0 {cend}
.ends coil
