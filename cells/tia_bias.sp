* tia_bias: tail gate bias, one tail finger as diode
.subckt tia_bias vdd iref vbp

* one finger of the tail's 40, same 20u finger: 50 uA in, 2.0 mA in the tail
xmdiode iref iref vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1

* gate filter, about 1.4 MHz with the tail's 2.7 pF of gate
* 76 squares, 20 kohm; drawn over an n-well on vdd, so its substrate
* terminal is vdd and its parasitic goes to the tail's own source rail
xrfilter iref vbp vdd rppd w=0.5u l=38u b=0
* 3 pF to vdd: vbp follows vdd steps, so the tail's Vsg holds
xcbypass vbp vdd cap_cmim w=45u l=45u
.ends tia_bias
