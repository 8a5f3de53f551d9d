.subckt lna1 in out emit vb gnd
* INPUT DC BLOCK
XCin in base gnd cap_rfcmim w=14.8u l=14.8u   ; 0.33 pF, part of the noise match with the shunt coil

* BASE FEED
XRB base vb gnd rppd w=1u l=7.5u   ; 2 kohm, a tenth of the reference's base resistor

* Q1
XQ1a out base emit gnd npn13G2 Nx=5   ; two Nx=5 at 5.5 mA put the optimum noise source near 32 ohm
XQ1b out base emit gnd npn13G2 Nx=5
.ends lna1
