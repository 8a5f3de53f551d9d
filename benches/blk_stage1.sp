blk_stage1: stage one with its input match, Le, Q1 feed and the input of stage two at 73.5 GHz
.include neighbours.inc

Vdd vdd 0 dc {vdd}

* GAIN COPY
* The source is on the rxn pad, and stage two with its output match loads isin, the end of the
* interstage run. gt1_db is the power delivered into stage two over the power available from
* the source, and pair_db the transducer gain of both stages into the 50 ohm load.
Vsrc esrc 0 dc 0 ac 1
Rsrc esrc rxn 50
Xref1 vdd vb1 0 reference
Vic1 vdd feed 0
Xone rxn isin vb1 feed 0 stage_one
Vin2 isin in2 0
Xref2 vdd vb2 0 reference wfeed=2u lfeed=4.25u lbase=19.5u
Xtwo in2 rfout vb2 vdd 0 stage_two
Rload rfout 0 50

* RECEIVE ARM OUTPUT IMPEDANCE
* The switch in receive with both arms, the antenna and the transmit port in 50 ohm, driven
* by a test current at the rxn pad. The source of the open copy is set to this impedance.
Xarms antz txz rxna txn_arm rxn_arm qtc_arm qrc_arm 0 arms
Rantz antz 0 50
Rtxz txz 0 50
Xswitch txn_arm rxn_arm bt br qtc_arm qrc_arm 0 spdt
XRst vdd bt 0 rppd w=4u l=1u
Rnmos_r br 0 500
Ia 0 rxna dc 0 ac 1

* OPEN COPY
* Stage one with isin open, for the open-circuit voltage and for noise. g1_db is the
* available gain at isin, so it cascades with g2_db of blk_stage2 to the gain of the pair.
* A two-port's noise figure does not depend on its load, so the open output serves. The
* source is a noiseless R with an L or C, set to the receive arm's output impedance after the
* first analysis, and f1_db and g1_db are referred to it. The output impedance copy gets the
* same source.
Vsrco esrco 0 dc 0 ac 1
Rsrco esrco so1 50 noisy=0
Lsrco so1 so2 1p
Csrco so2 rxno 1
Xref1o vdd vb1o 0 reference
Xoneo rxno isino vb1o vdd 0 stage_one

* OUTPUT IMPEDANCE COPY
Rsrcz sz1 0 50
Lsrcz sz1 sz2 1p
Csrcz sz2 rxnz 1
Xref1z vdd vb1z 0 reference
Xonez rxnz isinz vb1z vdd 0 stage_one
Iz 0 isinz dc 0 ac 1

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
let vr = real(v(isin))
let vi = imag(v(isin))
let ir = real(i(vin2))
let ii = imag(i(vin2))
let delivered = 0.5*(vr*ir + vi*ii)
let available = 1/(8*50)
let available_arm = 1/(8*ac1.zr)
let gt1_db = 10*log10(delivered/available)
let available_out = mag(v(isino))^2/(8*real(v(isinz)))
let g1_db = 10*log10(available_out/available_arm)
let s11_db = db(2*v(rxn) - 1)
let pair_db = 10*log10(4*mag(v(rfout))^2)
print g1_db gt1_db s11_db pair_db
op
let ic1_ma = 1e3*i(vic1)
print ic1_ma
noise v(isino) vsrco lin 1 73.5e9 73.5e9
let f1_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*ac1.zr))
print f1_db
.endc
.end
