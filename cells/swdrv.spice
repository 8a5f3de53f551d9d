.subckt swdrv bt br pd txen vcc gnd

* TXEN INVERTER
XMP0 txenb txen vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2:1 against the weak HV PMOS
XMN0 txenb txen gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives two NOR inputs

* QT DECODE, ont = !PD & !TXEN
XMP1 ntt pd vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=12.72u pd=8.76u $ series pair at twice the inverter width
XMP2 ont txen ntt vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=12.72u pd=8.76u $ series pair at twice the inverter width
XMN1 ont pd gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ parallel pull-down needs no upsizing
XMN2 ont txen gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ parallel pull-down needs no upsizing

* QR DECODE, onr = !PD & TXEN
XMP3 ntr pd vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=12.72u pd=8.76u $ series pair at twice the inverter width
XMP4 onr txenb ntr vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=12.72u pd=8.76u $ series pair at twice the inverter width
XMN3 onr pd gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ parallel pull-down needs no upsizing
XMN4 onr txenb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ parallel pull-down needs no upsizing

* GATE BUFFERS
* The HV devices are slow at 1.5 V, so these are sized to swing the 100 um switch gate in about 0.5 ns.
XMP5 ontb ont vcc vcc sg13_hv_pmos w=24u l=0.45u ng=4 as=5.1p ad=4.56p ps=37.44u pd=25.52u $ raises the switch gate, turning the group off
XMN5 ontb ont gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=14.72u pd=5.76u $ lowers the switch gate, turning the group on
XMP6 onrb onr vcc vcc sg13_hv_pmos w=24u l=0.45u ng=4 as=5.1p ad=4.56p ps=37.44u pd=25.52u $ raises the switch gate, turning the group off
XMN6 onrb onr gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=14.72u pd=5.76u $ lowers the switch gate, turning the group on

* QT BASE DRIVE
* The HV PMOS passes only about 30 uA/um at 1.5 V, so the switch is wide. Its drain capacitance is kept behind
* the source resistor, because a base line grounded at 73.5 GHz adds loss to the off group.
* The pull-down NMOS sits on the line itself and discharges the bases in about 0.6 ns.
XMP7 srct ontb vcc vcc sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ drops about 0.11 V at 0.9 mA
XRST srct bt gnd rppd w=4u l=1u $ 82 ohm
XMN7 bt ontb gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=12.72u pd=8.76u $ about 0.5 kohm on, sized for discharge speed

* QR BASE DRIVE
XMP8 srcr onrb vcc vcc sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ drops about 0.11 V at 0.9 mA
XRSR srcr br gnd rppd w=4u l=1u $ 82 ohm
XMN8 br onrb gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=12.72u pd=8.76u $ about 0.5 kohm on, sized for discharge speed

.ends swdrv
