.subckt lna2 in out emit vb vcc gnd
* INPUT DC BLOCK
XCin in base gnd cap_rfcmim w=8.5u l=8.5u   ; 0.11 pF, in series with the interstage run it matches Q2 at 73.5 GHz

* BASE FEED
XRB base vb gnd rppd w=1u l=3.62u   ; 1 kohm, a tenth of the reference's base resistor

* CASCODE
XQ2a mid base emit gnd npn13G2 Nx=5   ; 10 units at 10 mA
XQ2b mid base emit gnd npn13G2 Nx=5
XQ3a out cbase mid gnd npn13G2 Nx=5   ; same size as Q2
XQ3b out cbase mid gnd npn13G2 Nx=5

* Q3 BASE BYPASS
* Four small capacitors instead of one large one: each resonates near 75 GHz,
* so the base stays under 1 ohm to ground across the band.
XCb1 cbase gnd gnd cap_rfcmim w=14u l=14u   ; 0.29 pF each
XCb2 cbase gnd gnd cap_rfcmim w=14u l=14u
XCb3 cbase gnd gnd cap_rfcmim w=14u l=14u
XCb4 cbase gnd gnd cap_rfcmim w=14u l=14u
XRd vcc cbase gnd rppd w=1u l=2u   ; 580 ohm, damps the bypass against the supply network

* OUTPUT DAMPING
* The bare cascode has K below 1 in band (MSG 27 dB). This load brings K above 1
* and lowers the output resistance toward what the output match can reach.
XRo out vcc gnd rppd w=1u l=1.4u   ; 450 ohm
.ends lna2
