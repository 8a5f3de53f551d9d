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
* The Q3 base plate is the bottom plate of both MIMs, one over the pair on the base stem and
* one beside Q3b. A plain MIM does not resonate in the band as the kit's rfcmims do, so the
* base sees a capacitance and the output damping load is raised to hold the gain.
XCb1 gnd cbase cap_cmim w=21u l=8.6u   ; 0.27 pF over the pair
XCb2 gnd cbase cap_cmim w=40u l=25u   ; 1.5 pF east of Q3b
XRd vcc cbase gnd rppd w=1u l=2u   ; 580 ohm, damps the bypass against the supply network

* OUTPUT DAMPING
* The bare cascode has K below 1 in band (MSG 27 dB). This load brings K above 1
* and lowers the output resistance toward what the output match can reach.
XRo out vcc gnd rppd w=1u l=2.4u   ; 690 ohm, holds slow_hot gain with the MIM bypass
.ends lna2
