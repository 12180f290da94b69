* tia_core: shunt-feedback PMOS-pair TIA with switched rppd feedback
.subckt tia_core vdd vss in ing out ref vbp rng1 rng0 pd

* tail: 4 x 10 fingers of the bias diode (20u/0.5u each), 2.0 mA from 50 uA
* long L for output resistance; W keeps Vsd,sat near 0.17 V at ss_cold,
* where only about 0.22 V is left above the common source.
* The finger width must equal the diode's. The model's current per um
* depends on it, and 20u fingers from a 5u-finger diode gave a third less
xm5a cs vbp vdd vdd sg13_lv_pmos w=200u l=0.5u ng=10
xm5b cs vbp vdd vdd sg13_lv_pmos w=200u l=0.5u ng=10
xm5c cs vbp vdd vdd sg13_lv_pmos w=200u l=0.5u ng=10
xm5d cs vbp vdd vdd sg13_lv_pmos w=200u l=0.5u ng=10

* input pair, two units a side for ABBA interdigitation
* shortest L: ro sets A0, gate area sets the input node; 100u a side
* gives gm near 10 mS at 1 mA. n-wells on cs, so no body effect eats
* tail headroom at ss_cold
xm1a d1 ref cs cs sg13_lv_pmos w=50u l=0.13u ng=10
xm1b d1 ref cs cs sg13_lv_pmos w=50u l=0.13u ng=10
xm2a out ing cs cs sg13_lv_pmos w=50u l=0.13u ng=10
xm2b out ing cs cs sg13_lv_pmos w=50u l=0.13u ng=10

* mirror load
* L 0.5u for ro; 160u a side holds Vgs(M3) near 0.40 V for M1's headroom
* and Vds,sat(M4) near 0.17 V, about 60 mV under out's rest level.
* Its gate adds about 0.9 pF on d1: mirror pole near 2.1 GHz.
* 10u fingers, as drawn
xm3a d1 d1 vss vss sg13_lv_nmos w=80u l=0.5u ng=8
xm3b d1 d1 vss vss sg13_lv_nmos w=80u l=0.5u ng=8
xm4a out d1 vss vss sg13_lv_nmos w=80u l=0.5u ng=8
xm4b out d1 vss vss sg13_lv_nmos w=80u l=0.5u ng=8

* high range: 13 units of 927 ohm (2u x 6.9u), 12.05 kohm typical, no C_H.
* R_H's own 4kT/R sets most of the input noise, so it is as large as the
* bandwidth allows: 12 units miss 79 dBohm at the fast corners and 21 nA at
* ff_hot, 14 units miss 155 MHz at ss_hot. M2's Cgd and the wiring, about
* 37 fF, are the whole feedback capacitance
* S_H: about 150 ohm at 1 V of drive, 1.3% of the branch; kept at 5u because
* a smaller switch adds its resistance to R_H and costs bandwidth
xsh sw_h selh in vss sg13_lv_nmos w=5u l=0.13u ng=2
xrh1 sw_h rh1 vss rppd w=2u l=6.9u b=0
xrh2 rh1 rh2 vss rppd w=2u l=6.9u b=0
xrh3 rh2 rh3 vss rppd w=2u l=6.9u b=0
xrh4 rh3 rh4 vss rppd w=2u l=6.9u b=0
xrh5 rh4 rh5 vss rppd w=2u l=6.9u b=0
xrh6 rh5 rh6 vss rppd w=2u l=6.9u b=0
xrh7 rh6 rh7 vss rppd w=2u l=6.9u b=0
xrh8 rh7 rh8 vss rppd w=2u l=6.9u b=0
xrh9 rh8 rh9 vss rppd w=2u l=6.9u b=0
xrh10 rh9 rh10 vss rppd w=2u l=6.9u b=0
xrh11 rh10 rh11 vss rppd w=2u l=6.9u b=0
xrh12 rh11 rh12 vss rppd w=2u l=6.9u b=0
xrh13 rh12 out vss rppd w=2u l=6.9u b=0

* mid range: 5 of the same units, 4.6 kohm typical, for the 0.65 pF photodiode
* four units miss 70 dBohm at the fast corners
* S_M: 8u, about 95 ohm, 2% of the branch
xsm sw_m selm in vss sg13_lv_nmos w=8u l=0.13u ng=2
xrm1 sw_m rm1 vss rppd w=2u l=6.9u b=0
xrm2 rm1 rm2 vss rppd w=2u l=6.9u b=0
xrm3 rm2 rm3 vss rppd w=2u l=6.9u b=0
xrm4 rm3 rm4 vss rppd w=2u l=6.9u b=0
xrm5 rm4 out vss rppd w=2u l=6.9u b=0
xcm out sw_m cap_cmim w=3u l=3u

* low range: 2 of the same units, 1.85 kohm typical
* S_L: 20u, about 36 ohm, 2% of the branch
xsl sw_l sell in vss sg13_lv_nmos w=20u l=0.13u ng=4
xrl1 sw_l rl1 vss rppd w=2u l=6.9u b=0
xrl2 rl1 out vss rppd w=2u l=6.9u b=0
* C_L 37.5 fF holds the low range's margin at ff_hot, its fastest loop
xcl out sw_l cap_cmim w=5u l=5u

* range decoder: rng1 high selects the high range whatever rng0 is,
* then rng0 picks mid (1) or low (0), so exactly one switch is on.
* The pins are static, so minimum gates. S_H is driven through two
* inverters, so its gate swings from the core's rails like the others and
* not from the pin through 1 kohm.
* Series PMOS of the NORs at 4u, twice the inverters', for equal pull-up
xip1 rng1b rng1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xin1 rng1b rng1 vss vss sg13_lv_nmos w=1u l=0.13u
xiph selh rng1b vdd vdd sg13_lv_pmos w=2u l=0.13u
xinh selh rng1b vss vss sg13_lv_nmos w=1u l=0.13u
xip0 rng0b rng0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xin0 rng0b rng0 vss vss sg13_lv_nmos w=1u l=0.13u
* selm = nor(rng1, rng0b)
xpm1 pm rng1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xpm2 selm rng0b pm vdd sg13_lv_pmos w=4u l=0.13u
xnm1 selm rng1 vss vss sg13_lv_nmos w=1u l=0.13u
xnm2 selm rng0b vss vss sg13_lv_nmos w=1u l=0.13u
* sell = nor(rng1, rng0)
xpl1 pl rng1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xpl2 sell rng0 pl vdd sg13_lv_pmos w=4u l=0.13u
xnl1 sell rng1 vss vss sg13_lv_nmos w=1u l=0.13u
xnl2 sell rng0 vss vss sg13_lv_nmos w=1u l=0.13u

* output pull-down for power-down: the tail is off then, and this holds out
* at vss for the next stage. Smallest device, about 1 fF on out when off
xmpd out pd vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends tia_core
