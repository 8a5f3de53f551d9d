blk_stage2: stage two and its output match into 50 ohm, fed from stage one's output impedance
.include neighbours.inc

Vdd vdd 0 dc {vdd}

* STAGE ONE OUTPUT IMPEDANCE
* Stage one with its match, collector feed and interstage run, its source shorted through
* 50 ohm, driven by a test current at isin. The source network below is set to this impedance.
Rsrcz rxnz 0 50
Xref1z vdd vb1 0 reference
Xonez rxnz isinz vb1 vdd 0 stage_one
Iz 0 isinz dc 0 ac 1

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
Xtwo in2 rfout vb2 supply2 0 stage_two
Rload rfout 0 50 noisy=0

* OUTPUT RETURN LOSS COPY
Rsr esrcr 0 1
Lsr esrcr s2r 1p
Csr s2r in2r 1
Rdcr in2r 0 1g noisy=0
Xref2r vdd vb2r 0 reference wfeed=2u lfeed=4.25u lbase=19.5u
Xtwor in2r rfoutr vb2r vdd 0 stage_two
Vout eout 0 dc 0 ac 1
Rout eout rfoutr 50

.control
set num_threads=1
ac lin 1 73.5e9 73.5e9
let omega = 2*pi*73.5e9
let zr = real(v(isinz))
let zi = imag(v(isinz))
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
