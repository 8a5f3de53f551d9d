.include spdt.spice
.include swdrv.spice
.include lna1.spice
.include lna2.spice
.include bias.spice

.subckt hiltor_core ant tx j txn rxn qtc qrc lna_in q1e q1c isin vf q2e q3c ocin vfo rfout vcc gnd pd txen mode

* ANTENNA JUNCTION
XCant ant j gnd cap_rfcmim w=20u l=20u $ 0.6 pF DC block, its feed inductance absorbed in the match
XRj j gnd gnd rppd w=0.5u l=20u $ about 10 kohm, holds the junction near 0 V; longer adds loss through its own capacitance
XCtx txn tx gnd cap_rfcmim w=20u l=20u $ 0.6 pF DC block toward the transmit buffer

* SWITCH AND DRIVERS
Xswitch txn rxn bt br qtc qrc gnd spdt
Xdriver bt br pd txen vcc gnd swdrv

* LNA STAGES
* The returns q1e, q2e, qtc and qrc, the interstage run from q1c to isin and the output run from q3c
* to ocin lie outside the core, where their drawn estimates sit in series.
Xstage1 lna_in q1c q1e vb1 gnd lna1
Xstage2 isin q3c q2e vb2 vcc gnd lna2

* Q1 COLLECTOR FEED
XRfeed vcc vf gnd rppd w=8u l=1.47u $ 56 ohm, drops about 0.3 V at 5.5 mA to keep V_CE1 near 1.25 V; 8 um wide so each head carries 7.5 mA within 1 mA/um
XCfeed1 vf gnd gnd cap_rfcmim w=14u l=14u
XCfeed2 vf gnd gnd cap_rfcmim w=14u l=14u

* Q3 COLLECTOR FEED
* The output coil returns to vfo, 0.2 V below VCC at 8.6 mA, so Q3's collector sits near V_BE3 -
* 0.2 V from its emitter. A clipped swing reaches about twice that DC V_CE, which must stay under
* the 1.6 V vce_max at -16 dBm (1.91 V at fast_cold with the coil at VCC).
XRfeedo vcc vfo gnd rppd w=14u l=0.95u $ 22 ohm, drops about 0.2 V at fast_cold's 8.6 mA; 14 um wide so each head carries 13 mA within 1 mA/um
XCfeedo1 vfo gnd gnd cap_rfcmim w=14u l=14u $ two small rfcmims, as on vf, return the output coil's RF current
XCfeedo2 vfo gnd gnd cap_rfcmim w=14u l=14u

* OUTPUT DC BLOCK
XCout ocin rfout gnd cap_rfcmim w=21u l=21u $ 0.66 pF, a few ohm in series with the output coil

* BIAS
Xbias vb1 vb2 pd txen mode vcc gnd bias
XCvb2 vb2 gnd cap_cmim w=36u l=36u $ 2 pF slows the Q2 base step, whose charge through the interstage block lifts Q1's collector above VCC

* VCC DECOUPLING
XCdec1 vcc gnd gnd cap_rfcmim w=14u l=14u $ four small rfcmims stay capacitive through the band
XCdec2 vcc gnd gnd cap_rfcmim w=14u l=14u
XCdec3 vcc gnd gnd cap_rfcmim w=14u l=14u
XCdec4 vcc gnd gnd cap_rfcmim w=14u l=14u
XCdec5 vcc gnd cap_cmim w=40u l=40u
XRdamp vcc vdamp gnd rppd w=8u l=1u $ 32 ohm damps the package resonance with the large cmim
XCdec6 vdamp gnd cap_cmim w=60u l=60u

.ends hiltor_core
