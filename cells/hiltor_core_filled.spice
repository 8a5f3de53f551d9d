.include hiltor_core.spice

* The drawn core inside its fill, which holds no device of its own
.subckt hiltor_core_filled ant tx j txn rxn qtc qrc lna_in q1e q1c isin vf q2e q3c ocin vfo rfout vcc gnd pd txen mode
Xcore ant tx j txn rxn qtc qrc lna_in q1e q1c isin vf q2e q3c ocin vfo rfout vcc gnd pd txen mode hiltor_core
.ends hiltor_core_filled
