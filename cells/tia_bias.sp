* tia_bias: tail gate bias, one tail finger as diode, and the detector's threshold current
.subckt tia_bias vdd vss iref vbp pd iref_th

* one finger of the tail's 40, same 20u finger: 50 uA in, 2.0 mA in the tail
xmdiode diode diode vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1

* gate filter, about 1.4 MHz with the tail's 2.7 pF of gate
* 76 squares, 20 kohm; drawn over an n-well on vdd, so its substrate
* terminal is vdd and its parasitic goes to the tail's own source rail
xrfilter diode vbp vdd rppd w=0.5u l=38u b=0
* 3 pF to vdd: vbp follows vdd steps, so the tail's Vsg holds
* 37u x 54u, the 45u square's 3.0 pF reshaped to the core's height
xcbypass vbp vdd cap_cmim w=37u l=54u

* power-down inverter, minimum gate
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u
xpdinvn pdb pd vss vss sg13_lv_nmos w=1u l=0.13u

* tail off: vbp to vdd
* 1u: about 2 kohm, so 5.7 pF of vbp reaches vdd in some 50 ns; off, it
* leaks at most a few nA through the filter, 0.1 mV on vbp
xmpullup vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* diode cut from iref
* The diode's gate stays on its own drain, ahead of the cut, so the switch's
* drop moves iref and not the mirrored voltage. 4u: 85 mV at ss_cold, where
* its source sits at 0.37 V and the gate sees only 0.71 V of drive
xmcut diode pdb iref vss sg13_lv_nmos w=4u l=0.13u

* iref clamp: the sink is fed from vss while powered down
* 2u: 0.26-0.45 kohm, iref held 13-23 mV below ground
xmclamp iref pd vss vss sg13_lv_nmos w=2u l=0.13u
* threshold current for the detector, 10 uA, on the filtered vbp
* 2.8u rather than a fifth of the diode's 20u: at this width the kit's PMOS
* carries some 40% more a micron (10.3 uA at tt, 9.8 to 10.9 over corners).
* In power-down vbp goes to vdd, and its own switch cuts it as well. 1u
* switch: some 0.5 kohm, 5 mV at 10 uA
xmth thmid vbp vdd vdd sg13_lv_pmos w=2.8u l=0.5u
xmthcut iref_th pd thmid vdd sg13_lv_pmos w=1u l=0.13u
.ends tia_bias
