blk_stage1: stage one with its input match, Le, Q1 feed and the input of stage two at 73.5 GHz
.include ../cells/coil.spice
.include ../cells/qwl.spice

* Magic extracts capacitance only, so each coil here is the discrete coil of
* cells/hiltor_fe.spice with its strap estimate added.

Vdd vdd 0 dc {vdd}

* BIAS STAND-INS
* One unit reference as the bias block draws it, fed from vdd through a resistor sized for
* 5.5 mA in Q1 or 10 mA in Q2 at tt. Every copy below has its own.
.subckt reference vdd vb gnd wfeed=1u lfeed=4.2u lbase=39u
XRfeed vdd vb gnd rppd w={wfeed} l={lfeed}
XQref vb base gnd gnd npn13G2 Nx=1
XRbase vb base gnd rppd w=0.5u l={lbase}
.ends reference

* GAIN COPY
* The source is on the receive arm node, and stage two with its output match loads q1c.
* gt1_db is the power delivered into stage two over the power available from the source,
* and pair_db the transducer gain of both stages into the 50 ohm load.
Vsrc esrc 0 dc 0 ac 1
Rsrc esrc rxn 50
Xref1 vdd vb1 0 reference
XLg rxn lna_in coil l=10.7p
XLsh lna_in 0 coil l=60.2p
Xstage1 lna_in q1c q1e vb1 0 lna1
XLe q1e 0 coil l=6.9p
XLq1 vf q1c coil l=39.2p
Vic1 vdd feed 0
XRfeed feed vf 0 rppd w=4u l=0.6u
XCfeed1 vf 0 0 cap_rfcmim w=14u l=14u
XCfeed2 vf 0 0 cap_rfcmim w=14u l=14u
Vin2 q1c in2 0
Xref2 vdd vb2 0 reference wfeed=2u lfeed=4.25u lbase=19.5u
Xstage2 in2 q3c 0 vb2 vdd 0 lna2
XRfeed3 vdd vf3 0 rppd w=10u l=0.6u
XCfeed3a vf3 0 0 cap_rfcmim w=14u l=14u
XCfeed3b vf3 0 0 cap_rfcmim w=14u l=14u
XLout vf3 q3c coil l=87.8p
XCout q3c rfcore 0 cap_rfcmim w=21u l=21u
XLso rfcore rfout coil l=188.6p
Rload rfout 0 50

* RECEIVE ARM OUTPUT IMPEDANCE
* The switch in receive with both arms, the antenna and the transmit port in 50 ohm, driven
* by a test current at rxn. The source of the open copy is set to this impedance.
XCant antz junction 0 cap_rfcmim w=20u l=20u
Rantz antz 0 50
XRj junction 0 0 rppd w=0.5u l=20u
XLtx junction txnz qwl z0=37.4 ca=58f cb=1f
XLrx junction rxna qwl z0=36 ca=48.4f cb=1f
XCtx txnz txz 0 cap_rfcmim w=20u l=20u
Rtxz txz 0 50
Xswitch txnz rxna bt br 0 0 0 spdt
XRst vdd bt 0 rppd w=4u l=1u
Rnmos_r br 0 500
Ia 0 rxna dc 0 ac 1

* OPEN COPY
* Stage one with q1c open, for the open-circuit voltage and for noise. g1_db is the
* available gain at q1c, so it cascades with g2_db of blk_stage2 to the gain of the pair.
* A two-port's noise figure does not depend on its load, so the open output serves. The
* source is a noiseless R with an L or C, set to the receive arm's output impedance after the
* first analysis, and f1_db and g1_db are referred to it. The output impedance copy gets the
* same source.
Vsrco esrco 0 dc 0 ac 1
Rsrco esrco so1 50 noisy=0
Lsrco so1 so2 1p
Csrco so2 rxno 1
Xref1o vdd vb1o 0 reference
XLgo rxno lna_ino coil l=10.7p
XLsho lna_ino 0 coil l=60.2p
Xstage1o lna_ino q1co q1eo vb1o 0 lna1
XLeo q1eo 0 coil l=6.9p
XLq1o vfo q1co coil l=39.2p
XRfeedo vdd vfo 0 rppd w=4u l=0.6u
XCfeed1o vfo 0 0 cap_rfcmim w=14u l=14u
XCfeed2o vfo 0 0 cap_rfcmim w=14u l=14u

* OUTPUT IMPEDANCE COPY
Rsrcz sz1 0 50
Lsrcz sz1 sz2 1p
Csrcz sz2 rxnz 1
Xref1z vdd vb1z 0 reference
XLgz rxnz lna_inz coil l=10.7p
XLshz lna_inz 0 coil l=60.2p
Xstage1z lna_inz q1cz q1ez vb1z 0 lna1
XLez q1ez 0 coil l=6.9p
XLq1z vfz q1cz coil l=39.2p
XRfeedz vdd vfz 0 rppd w=4u l=0.6u
XCfeed1z vfz 0 0 cap_rfcmim w=14u l=14u
XCfeed2z vfz 0 0 cap_rfcmim w=14u l=14u
Iz 0 q1cz dc 0 ac 1

.control
set num_threads=1
ac lin 1 73.5e9 73.5e9
let omega = 2*pi*73.5e9
let zr = real(v(rxna))
let zi = imag(v(rxna))
let l_source = 1e-15
let c_source = 1
if zi > 0
  let l_source = zi/omega
else
  let c_source = -1/(omega*zi)
end
alter rsrco = zr
alter lsrco = l_source
alter csrco = c_source
alter rsrcz = zr
alter lsrcz = l_source
alter csrcz = c_source
print zr zi
ac lin 1 73.5e9 73.5e9
let vr = real(v(q1c))
let vi = imag(v(q1c))
let ir = real(i(vin2))
let ii = imag(i(vin2))
let delivered = 0.5*(vr*ir + vi*ii)
let available = 1/(8*50)
let available_arm = 1/(8*ac1.zr)
let gt1_db = 10*log10(delivered/available)
let available_out = mag(v(q1co))^2/(8*real(v(q1cz)))
let g1_db = 10*log10(available_out/available_arm)
let s11_db = db(2*v(rxn) - 1)
let pair_db = 10*log10(4*mag(v(rfout))^2)
print g1_db gt1_db s11_db pair_db
op
let ic1_ma = 1e3*i(vic1)
print ic1_ma
noise v(q1co) vsrco lin 1 73.5e9 73.5e9
let f1_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*ac1.zr))
print f1_db
.endc
.end
