.subckt pair a b vcc gnd
XQa a b gnd gnd npn13G2 Nx=5
XQb a b gnd gnd npn13G2 Nx=5 selft=0
XR b inner gnd rppd w=1u l=2u
XQs gnd inner a gnd npn13G2 Nx=10 selft=0
.ends pair
.subckt top a b vcc gnd
Xpair a b vcc gnd pair
XM a b vcc vcc sg13_hv_pmos w=4u l=0.4u ng=2 as=1p ad=1p ps=4u pd=4u $ two fingers
.ends top
