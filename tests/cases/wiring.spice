* a small extracted-style netlist with known wiring capacitance
.subckt core vdd vss in out
X0 out in vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 in out 2f
Cw1 in vss 1.5e-15
Cw2 out vss 3.25f
Cw3 out vdd 250a
Cw4 vdd vss 10f
.ends core
.subckt other in out
Cw0 in out 100f
.ends other
