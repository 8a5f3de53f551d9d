.include ../cells/coil.spice
.include ../cells/qwl.spice
.include ../cells/match.spice
.include straps.inc

* Each part below takes the straps on its own pins and grounds both ends of every other strap,
* so a chain of parts carries each strap once. The junction, DC blocks and feeds are copies of
* those in cells/hiltor_core.spice, which tests/test_neighbours.py compares.

* ANTENNA JUNCTION AND ARMS
.subckt arms ant_pad tx_pad rxn_pad txn rxn qtc qrc gnd
XCant ant j gnd cap_rfcmim w=20u l=20u
XRj j gnd gnd rppd w=0.5u l=20u
XCtx txn tx gnd cap_rfcmim w=20u l=20u
XLtx j txn_pad qwl z0={arm_tx_z0} ca={arm_tx_ca} cb={arm_cb}
XLrx j rxn_pad qwl z0={arm_rx_z0} ca={arm_rx_ca} cb={arm_cb}
Xstraps ant ant_pad tx tx_pad txn txn_pad rxn rxn_pad qtc qrc gnd gnd gnd gnd
+ gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd straps
.ends arms

* COLLECTOR FEEDS
.subckt q1_feed vcc vf gnd
XRfeed vcc vf gnd rppd w=8u l=1.47u
XCfeed1 vf gnd gnd cap_rfcmim w=14u l=14u
XCfeed2 vf gnd gnd cap_rfcmim w=14u l=14u
.ends q1_feed

.subckt q3_feed vcc vfo gnd
XRfeedo vcc vfo gnd rppd w=14u l=0.95u
XCfeedo1 vfo gnd gnd cap_rfcmim w=14u l=14u
XCfeedo2 vfo gnd gnd cap_rfcmim w=14u l=14u
.ends q3_feed

* STAGE ONE
* From the rxn pad to the end of the interstage run at isin. The rxn strap belongs to the arms.
.subckt stage_one rxn_pad isin vb vcc gnd
XLg rxn_pad lna_pad coil l={coil_lg}
XLsh lna_pad gnd coil l={coil_lsh}
Xstage1 lna_in q1c q1e vb gnd lna1
XLe q1e_pad gnd coil l={coil_le}
XLq1 vf_pad q1c_pad coil l={coil_lq1}
Xfeed vcc vf gnd q1_feed
Xstraps gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd lna_in lna_pad q1e q1e_pad
+ q1c q1c_pad isin gnd gnd gnd gnd gnd gnd vf vf_pad gnd gnd gnd straps
.ends stage_one

* STAGE TWO
* From isin to the output pin, with the output match.
.subckt stage_two isin out vb vcc gnd
Xstage2 isin q3c q2e vb vcc gnd lna2
Xfeed vcc vfo gnd q3_feed
XLout vfo_pad q3c_pad coil l={coil_lout}
XCout ocin rfout gnd cap_rfcmim w=21u l=21u
XLso rfout_pad out coil l={coil_lso}
Xstraps gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd
+ gnd gnd gnd q2e q3c q3c_pad ocin rfout rfout_pad gnd gnd vfo vfo_pad gnd straps
.ends stage_two

* BIAS STAND-IN
* One unit reference as the bias block draws it, fed from vdd through a resistor sized for
* 5.5 mA in Q1 or 10 mA in Q2 at tt. Every copy has its own.
.subckt reference vdd vb gnd wfeed=1u lfeed=4.2u lbase=39u
XRset vdd vb gnd rppd w={wfeed} l={lfeed}
XQref vb base gnd gnd npn13G2 Nx=1
XRbase vb base gnd rppd w=0.5u l={lbase}
.ends reference
