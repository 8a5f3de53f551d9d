* STRAP ESTIMATES
* Every node of cells/straps.spice is a port here. A node missing from this list would stay
* inside the wrapper without an error, so tests/test_neighbours.py compares the two lists.
.subckt straps ant ant_pad tx tx_pad txn txn_pad rxn rxn_pad qtc qrc lna_in lna_pad q1e q1e_pad
+ q1c q1c_pad isin q2e q3c q3c_pad ocin rfout rfout_pad vf vf_pad vfo vfo_pad gnd
.include ../cells/straps.spice
.ends straps
