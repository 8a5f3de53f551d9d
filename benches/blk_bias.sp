blk_bias: bias into stand-ins of the stage-one and stage-two inputs, receive, both modes
.include neighbours.inc

* Gmin stepping first, as in the models configuration
.options noopiter

* SUPPLY AND CONTROL PINS
* MODE falls at 10 ns, so one operating point and one transient carry both modes. A second
* operating point after a transient brought back the self-heating NaN in the settle benches.
Vsupply vcc 0 dc {vdd}
Vpd pd_drive 0 dc 0
Rpd pd_drive pd 500
Vtxen txen_drive 0 dc 0
Rtxen txen_drive txen 500
Vmode mode_drive 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 10.1n 0)
Rmode mode_drive mode 500

Xbias vb1 vb2 pd txen mode vcc 0 bias
XCvb2 vb2 0 cap_cmim w=36u l=36u

* STAGE-ONE STAND-IN
* The collectors are fed through the core's 56 ohm feed resistor, about 0.3 V below the supply,
* and the feed coil. The emitters return through Le.
XRB1 base1 vb1 0 rppd w=1u l=7.5u
XQ1a q1c base1 q1e 0 npn13G2 Nx=5
XQ1b q1c base1 q1e 0 npn13G2 Nx=5
XLe q1e_pad 0 coil l={coil_le}
XLq1 vf_pad q1c_pad coil l={coil_lq1}
Vfeed1 feed1 0 dc {vdd}
Xfeed1 feed1 vf 0 q1_feed

* STAGE-TWO STAND-IN
* The collectors sit one V_BE of Q3 below the supply, about 0.6 V.
XRB2 base2 vb2 0 rppd w=1u l=3.62u
XQ2a c2 base2 q2e 0 npn13G2 Nx=5
XQ2b c2 base2 q2e 0 npn13G2 Nx=5
Vcol2 c2 0 dc 0.6

* STRAPS
* The emitter straps drop a few millivolts, which lowers both stand-in currents by about 5%.
* The interstage strap hangs from q1c_pad with its far end (isin) open.
Xstraps 0 0 0 0 0 0 0 0 0 0 0 0 q1e q1e_pad
+ q1c q1c_pad isin q2e 0 0 0 0 0 vf vf_pad 0 0 0 straps

* OPERATING POINT START
* The core's nodes as in the harness. The thermal nodes of the bias HBTs are left out, because
* the extraction renames all but three of those devices.
.nodeset v(xbias.nb)=0.77 v(xbias.pg)={vdd-0.9} v(xbias.po)={vdd-0.9} v(xbias.emitb)=0.05
.nodeset v(xbias.sense)={vdd} v(xbias.kick)={vdd}
.nodeset v(xq1a.t)=1 v(xq1b.t)=1 v(xq2a.t)=1 v(xq2b.t)=1

.control
save i(vfeed1) i(vcol2)
tran 10p 40n
meas tran i1_full avg i(vfeed1) from=7n to=10n
meas tran i2_full avg i(vcol2) from=7n to=10n
meas tran i1_low avg i(vfeed1) from=37n to=40n
meas tran i2_low avg i(vcol2) from=37n to=40n
let ic1_ref_ma = -1000 * i1_full
let ic2_ref_ma = -1000 * i2_full
let ic1_low_ma = -1000 * i1_low
let ic2_low_ma = -1000 * i2_low
print ic1_ref_ma ic2_ref_ma ic1_low_ma ic2_low_ma
.endc
.end
