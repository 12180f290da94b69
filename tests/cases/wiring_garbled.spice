* a capacitor card whose value is garbled
.subckt core vdd vss in out
Cw0 in out 2f
Cw1 in vss 1.5O-15
.ends core
