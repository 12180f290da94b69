* an assembly of wiring.spice's core with 1 fF more on in and 0.5 fF more on out
.subckt top vdd vss in out
X0 out in vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 in out 2f
Cw1 in vss 2.5e-15
Cw2 out vss 3.25f
Cw3 out vdd 750a
Cw4 vdd vss 10f
.ends top
