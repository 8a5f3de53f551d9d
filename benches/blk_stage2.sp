blk_stage2: stage two and its output match into 50 ohm, fed from stage one's output impedance
.include ../cells/coil.spice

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

* STAGE ONE OUTPUT IMPEDANCE
* Stage one with its match and collector feed, its source shorted through 50 ohm, driven
* by a test current at q1c. The source network below is set to this impedance.
Rsrcz rxnz 0 50
XLgz rxnz lna_inz coil l=10.7p
XLshz lna_inz 0 coil l=60.2p
Xref1z vdd vb1 0 reference
Xstage1z lna_inz q1cz q1ez vb1 0 lna1
XLez q1ez 0 coil l=6.9p
XLq1z vfz q1cz coil l=39.2p
XRfeedz vdd vfz 0 rppd w=4u l=0.6u
XCfeed1z vfz 0 0 cap_rfcmim w=14u l=14u
XCfeed2z vfz 0 0 cap_rfcmim w=14u l=14u
Iz 0 q1cz dc 0 ac 1

* GAIN AND NOISE COPY
* The source is a noiseless R with an L or C, set to stage one's output impedance after the
* first analysis. g2_db is the power in the 50 ohm load over the power this source has
* available, so it cascades with g1_db of blk_stage1, and f2_db is referred to its R.
Vsrc esrc 0 dc 0 ac 1
Rs esrc s1 1 noisy=0
Ls s1 s2 1p
Cs s2 in2 1
Rdc in2 0 1g noisy=0
Vic2 vdd supply2 0
Xref2 vdd vb2 0 reference wfeed=2u lfeed=4.25u lbase=19.5u
Xstage2 in2 q3c 0 vb2 supply2 0 lna2
XRfeedo supply2 vfo 0 rppd w=10u l=0.6u
XCfeedo1 vfo 0 0 cap_rfcmim w=14u l=14u
XCfeedo2 vfo 0 0 cap_rfcmim w=14u l=14u
XLout vfo q3c coil l=87.8p
XCout q3c rfcore 0 cap_rfcmim w=21u l=21u
XLso rfcore rfout coil l=188.6p
Rload rfout 0 50 noisy=0

* OUTPUT RETURN LOSS COPY
Rsr esrcr 0 1
Lsr esrcr s2r 1p
Csr s2r in2r 1
Rdcr in2r 0 1g noisy=0
Xref2r vdd vb2r 0 reference wfeed=2u lfeed=4.25u lbase=19.5u
Xstage2r in2r q3cr 0 vb2r vdd 0 lna2
XRfeedor vdd vfor 0 rppd w=10u l=0.6u
XCfeedo1r vfor 0 0 cap_rfcmim w=14u l=14u
XCfeedo2r vfor 0 0 cap_rfcmim w=14u l=14u
XLoutr vfor q3cr coil l=87.8p
XCoutr q3cr rfcorer 0 cap_rfcmim w=21u l=21u
XLsor rfcorer rfoutr coil l=188.6p
Vout eout 0 dc 0 ac 1
Rout eout rfoutr 50

.control
set num_threads=1
ac lin 1 73.5e9 73.5e9
let omega = 2*pi*73.5e9
let zr = real(v(q1cz))
let zi = imag(v(q1cz))
let l_source = 1e-15
let c_source = 1
if zi > 0
  let l_source = zi/omega
else
  let c_source = -1/(omega*zi)
end
alter rs = zr
alter ls = l_source
alter cs = c_source
alter rsr = zr
alter lsr = l_source
alter csr = c_source
ac lin 1 73.5e9 73.5e9
let available = 1/(8*ac1.zr)
let delivered = mag(v(rfout))^2/(2*50)
let g2_db = 10*log10(delivered/available)
let rl_out_db = -db(2*v(rfoutr) - 1)
print g2_db rl_out_db
op
let ic2_ma = 1e3*i(vic2)
print ic2_ma
noise v(rfout) vsrc lin 1 73.5e9 73.5e9
let f2_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*ac1.zr))
print f2_db
.endc
.end
