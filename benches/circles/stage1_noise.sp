circles_noise: stage one of the extracted core, noise at q1c from eight known sources at lna_in
.include ../../cells/coil.spice
.include ../../cells/qwl.spice
.include stage1_common.inc

* SOURCE AT LNA_IN
* A noiseless R with a series L or C, so every noise at q1c is stage one's or its load's. Csrc
* blocks DC for every source (1 F when the source has no capacitance), so Rhold holds lna_in at 0 V.
Vsrc esrc 0 dc 0 ac 1
Rsrc esrc source_r 50 noisy=0
Lsrc source_r source_l 1f
Csrc source_l lna_in 1
Rhold lna_in 0 1e9 noisy=0

* TEST CURRENT
* Drives the input match and switch from lna_source, so v(lna_source) is the source impedance
* that stage one sees in the front end. It takes no part in .noise.
Itest 0 lna_source dc 0 ac 1

.control
ac lin 1 73.5e9 73.5e9
let omega = 2*pi*73.5e9
let chosen_r = real(v(lna_source))
let chosen_x = imag(v(lna_source))
let chosen_l = 1e-15
let chosen_c = 1
if chosen_x > 0
  let chosen_l = chosen_x/omega
else
  let chosen_c = -1/(omega*chosen_x)
end

* source 1: 50 ohm
alter rsrc = 50
alter lsrc = 1e-15
alter csrc = 1
noise v(q1c) vsrc lin 1 73.5e9 73.5e9
print @rsrc[resistance] @lsrc[inductance] @csrc[capacitance] inoise_spectrum > noise.txt

* source 2: 25 ohm
alter rsrc = 25
alter lsrc = 1e-15
alter csrc = 1
noise v(q1c) vsrc lin 1 73.5e9 73.5e9
print @rsrc[resistance] @lsrc[inductance] @csrc[capacitance] inoise_spectrum >> noise.txt

* source 3: 100 ohm
alter rsrc = 100
alter lsrc = 1e-15
alter csrc = 1
noise v(q1c) vsrc lin 1 73.5e9 73.5e9
print @rsrc[resistance] @lsrc[inductance] @csrc[capacitance] inoise_spectrum >> noise.txt

* source 4: 50 + j50 ohm
alter rsrc = 50
alter lsrc = 50/(2*pi*73.5e9)
alter csrc = 1
noise v(q1c) vsrc lin 1 73.5e9 73.5e9
print @rsrc[resistance] @lsrc[inductance] @csrc[capacitance] inoise_spectrum >> noise.txt

* source 5: 50 - j50 ohm
alter rsrc = 50
alter lsrc = 1e-15
alter csrc = 1/(50*2*pi*73.5e9)
noise v(q1c) vsrc lin 1 73.5e9 73.5e9
print @rsrc[resistance] @lsrc[inductance] @csrc[capacitance] inoise_spectrum >> noise.txt

* source 6: 25 + j25 ohm
alter rsrc = 25
alter lsrc = 25/(2*pi*73.5e9)
alter csrc = 1
noise v(q1c) vsrc lin 1 73.5e9 73.5e9
print @rsrc[resistance] @lsrc[inductance] @csrc[capacitance] inoise_spectrum >> noise.txt

* source 7: 25 - j25 ohm
alter rsrc = 25
alter lsrc = 1e-15
alter csrc = 1/(25*2*pi*73.5e9)
noise v(q1c) vsrc lin 1 73.5e9 73.5e9
print @rsrc[resistance] @lsrc[inductance] @csrc[capacitance] inoise_spectrum >> noise.txt

* source 8: 100 - j50 ohm
alter rsrc = 100
alter lsrc = 1e-15
alter csrc = 1/(50*2*pi*73.5e9)
noise v(q1c) vsrc lin 1 73.5e9 73.5e9
print @rsrc[resistance] @lsrc[inductance] @csrc[capacitance] inoise_spectrum >> noise.txt

* SOURCE OF THE FRONT END
* Held out of the fit and compared with the fitted noise parameters at the same point.
alter rsrc = ac1.chosen_r
alter lsrc = ac1.chosen_l
alter csrc = ac1.chosen_c
noise v(q1c) vsrc lin 1 73.5e9 73.5e9
print @rsrc[resistance] @lsrc[inductance] @csrc[capacitance] inoise_spectrum > chosen.txt
.endc
.end
