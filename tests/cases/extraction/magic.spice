* top, extracted by Magic
.subckt top a b vcc gnd
X0 a b gnd gnd npn13g2 nx=10
X1 xpair_b_1 b gnd rppd l=2u w=1u b=0
X2 vcc b a vcc sg13_hv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.4u pre_layout=0
X3 a b vcc vcc sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.4u pre_layout=0
X4 vcc vcc vcc vcc sg13_hv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=1u l=0.4u pre_layout=0
X5 gnd xpair_b_1 a gnd npn13g2 nx=10
Cw0 a gnd 1.5e-15
Cw1 xpair_b_1 gnd 0.5e-15
.ends top
