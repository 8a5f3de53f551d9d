.subckt spdt txn rxn bt br tc rc gnd

* Every shunt device is reversed, collector to ground and emitter to the arm, so its collector-substrate
* capacitance is shorted and the base current returns through the grounded collector. Each group's
* collectors leave on their own pin (tc, rc), which reaches ground outside the cell through its own
* return, and the substrate taps alone are gnd.

* TX ARM SHUNT GROUP (QT)
* Four Nx=10 devices give R_on near 2.5 ohm and 42 fF off, just under the 43 fF end capacitor of the arm line.
* Self-heating is off (selft=0) on every shunt device. They dissipate under 0.2 mW each in any state (under
* 0.3 K of rise), and at zero current in the cold corners the model's thermal node goes NaN and stops the run.
XQT1 tc bt1 txn gnd npn13G2 Nx=10 selft=0 $ largest valid instance
XQT2 tc bt2 txn gnd npn13G2 Nx=10 selft=0 $ largest valid instance
XQT3 tc bt3 txn gnd npn13G2 Nx=10 selft=0 $ largest valid instance
XQT4 tc bt4 txn gnd npn13G2 Nx=10 selft=0 $ largest valid instance

* QT base resistors
* Each base gets its own 1.9 kohm so the off group's bases float at 73.5 GHz, which sets most of the off-group
* loss. The drive headroom then allows about 0.22 mA a device, and R_on hardly improves with more.
XRT1 bt bt1 gnd rppd w=1u l=7u $ 1.9 kohm, set by headroom at 0.22 mA
XRT2 bt bt2 gnd rppd w=1u l=7u $ 1.9 kohm, set by headroom at 0.22 mA
XRT3 bt bt3 gnd rppd w=1u l=7u $ 1.9 kohm, set by headroom at 0.22 mA
XRT4 bt bt4 gnd rppd w=1u l=7u $ 1.9 kohm, set by headroom at 0.22 mA

* RX ARM SHUNT GROUP (QR)
XQR1 rc br1 rxn gnd npn13G2 Nx=10 selft=0 $ largest valid instance
XQR2 rc br2 rxn gnd npn13G2 Nx=10 selft=0 $ largest valid instance
XQR3 rc br3 rxn gnd npn13G2 Nx=10 selft=0 $ largest valid instance
XQR4 rc br4 rxn gnd npn13G2 Nx=10 selft=0 $ largest valid instance

* QR base resistors
XRR1 br br1 gnd rppd w=1u l=7u $ 1.9 kohm, set by headroom at 0.22 mA
XRR2 br br2 gnd rppd w=1u l=7u $ 1.9 kohm, set by headroom at 0.22 mA
XRR3 br br3 gnd rppd w=1u l=7u $ 1.9 kohm, set by headroom at 0.22 mA
XRR4 br br4 gnd rppd w=1u l=7u $ 1.9 kohm, set by headroom at 0.22 mA

.ends spdt
