* tia_detect: light-level detector for automatic ranging, two decisions a clock period
.subckt tia_detect vdd vss out ref iref_th clk pd over under clkg

* the logic's own supply: vdd through one 927 ohm unit of the string's rppd,
* held by a 0.8 pF NMOS gate. The clock's edge currents come from the gate
* and return through the unit over some 0.7 ns, instead of reaching the
* core through the package's 0.5 ohm; at 50 MHz the logic draws a few uA,
* a few mV of drop. The logic's PMOS keep their bodies on vdd
xrlogic vdd vddl vss rppd w=2u l=6.9u b=0
* 8u x 8u, 0.8 pF: the catchers' clear and the read clock switch at each
* falling edge of clkg, on top of the clock gate and the flops, so the gate
* is twice the 0.4 pF that held vddl's dip to 78 mV at ff_cold with the
* flops alone
xdecap vss vddl vss vss sg13_lv_nmos w=8u l=8u

* power-down inverter, on vdd: pdb holds the bias and comparator switches
* off, and on vddl the clock's ripple would reach pbias through them
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* clock gate: pd stops clk here, ahead of the flops and the controller
xgatep1 clkb clk vddl vdd sg13_lv_pmos w=1u l=0.13u
xgatep2 clkb pdb vddl vdd sg13_lv_pmos w=1u l=0.13u
xgaten1 clkb clk gatemid vss sg13_lv_nmos w=1u l=0.13u
xgaten2 gatemid pdb vss vss sg13_lv_nmos w=1u l=0.13u
xclkp clkg clkb vddl vdd sg13_lv_pmos w=2u l=0.13u
xclkn clkg clkb vss vss sg13_lv_nmos w=1u l=0.13u

* bias from the 10 uA of iref_th
* The string current sets the thresholds, so every mirror is built of one
* unit a type, NMOS 2u x 2u and PMOS 8u x 2u, and ratios are unit counts:
* widths that differ would not hold their ratio over corners
xbiasn iref_th iref_th vss vss sg13_lv_nmos w=2u l=2u m=2
xbiasoff iref_th pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xbiasmir pbias iref_th vss vss sg13_lv_nmos w=2u l=2u
xbiasp pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u
xbiaspoff pbias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* string and out-follower currents, 10 uA each
* W/L of 8 keeps them near weak inversion: at ss_cold the string's top sits
* some 0.16 V below vdd
xsrcstring top pbias vdd vdd sg13_lv_pmos w=8u l=2u m=2
xsrcfollow outf pbias vdd vdd sg13_lv_pmos w=8u l=2u m=2

* followers of ref and out, each in its own well at its source
* Both carry the same 10 uA, so their Vsg cancels in the comparison. The
* ref follower's current is the string's own. 8u x 0.5u for matching; out
* sees the follower's Cgd and a twentieth of its Cgs, some 5 fF
xfollowref vss ref reff reff sg13_lv_pmos w=8u l=0.5u
xfollowout vss out outf outf sg13_lv_pmos w=8u l=0.5u
* dark-offset tracking: out rests 12 mV above ref at 1.32 V and 30 mV at
* 1.08 V. A current from vdd through the 324k unit lifts the comparators'
* side of out (outc) by its drop across 16k, 17 mV at 1.08 V and 35 mV at
* 1.32 V, so the thresholds fall with the supply as the offset does.
* Both rhigh, so their ratio holds over corners
xrlift vdd outc vss rhigh w=0.5u l=100u b=0
xrshift outc outf vss rhigh w=0.5u l=5u b=0

* threshold string above the ref follower, units of the feedback's rppd
* 10 uA through 927 ohm units: 9.3 mV a unit, tracking R_H, R_M and R_L
xunder1 reff s1 vss rppd w=2u l=6.9u b=0
xunder2 s1 s2 vss rppd w=2u l=6.9u b=0
xunder3 s2 s3 vss rppd w=2u l=6.9u b=0
xunder4 s3 s4 vss rppd w=2u l=6.9u b=0
xunder5 s4 s5 vss rppd w=2u l=6.9u b=0
xunder6 s5 s6 vss rppd w=2u l=6.9u b=0
xunder7 s6 s7 vss rppd w=2u l=6.9u b=0
xunder8 s7 s8 vss rppd w=2u l=6.9u b=0
xunder9 s8 tapu vss rppd w=2u l=6.9u b=0
xover1 tapu o1 vss rppd w=2u l=6.9u b=0
xover2 o1 o2 vss rppd w=2u l=6.9u b=0
xover3 o2 o3 vss rppd w=2u l=6.9u b=0
xover4 o3 o4 vss rppd w=2u l=6.9u b=0
xover5 o4 o5 vss rppd w=2u l=6.9u b=0
xover6 o5 o6 vss rppd w=2u l=6.9u b=0
xover7 o6 o7 vss rppd w=2u l=6.9u b=0
xover8 o7 o8 vss rppd w=2u l=6.9u b=0
xover9 o8 o9 vss rppd w=2u l=6.9u b=0
xover10 o9 o10 vss rppd w=2u l=6.9u b=0
xover11 o10 o11 vss rppd w=2u l=6.9u b=0
xover12 o11 o12 vss rppd w=2u l=6.9u b=0
xover13 o12 o13 vss rppd w=2u l=6.9u b=0
xover14 o13 o14 vss rppd w=2u l=6.9u b=0
xover15 o14 top vss rppd w=2u l=6.9u b=0

* comparators: outc above top is over, outc below tapu is under
xcmpover vdd vss top outc iref_th pd pdb overraw tia_detect_cmp
xcmpunder vdd vss outc tapu iref_th pd pdb underraw tia_detect_cmp

* Each decision describes a whole period of clkg. Each comparator sets its
* catcher at once, and the catchers are read on the falling edge of clkg,
* half a period before the controller samples on the rising edge. A catcher
* is cleared just after the read; set dominates the clear, so a crossing
* that is still on at the clear's end is kept for the next read.
* over catches out above V_over; the second catches out above V_under, and
* under is its complement: out stayed below V_under all period

* the clear: clr = nor(clkg, dlyc), where dlyc = nor(clkg, pd) is slow. At
* the fall of clkg the flops' masters have shut, clkb having risen a gate
* before; clr is then high until dlyc follows, and low through the rest of
* the period. In power-down clkg is gated low and dlyc held low, so clr
* stays high. L = 1u in dlyc's NOR sets the width, several times what a
* catcher's node needs to turn; a set that outlasts the clear is kept for
* the next read
xdlyp1 dlymid pd vddl vdd sg13_lv_pmos w=0.5u l=1u
xdlyp2 dlyc clkg dlymid vdd sg13_lv_pmos w=0.5u l=1u
xdlyn1 dlyc clkg vss vss sg13_lv_nmos w=0.5u l=1u
xdlyn2 dlyc pd vss vss sg13_lv_nmos w=0.5u l=1u
xclrp1 clrmid clkg vddl vdd sg13_lv_pmos w=1u l=0.13u
xclrp2 clr dlyc clrmid vdd sg13_lv_pmos w=1u l=0.13u
xclrn1 clr clkg vss vss sg13_lv_nmos w=0.5u l=0.13u
xclrn2 clr dlyc vss vss sg13_lv_nmos w=0.5u l=0.13u

* catchers; their set is active low. overraw is low while outc is above
* top; underraw is high while outc is above tapu, so it is inverted first,
* on vdd as the comparators' own inverters are
xaboveinvp aboven underraw vdd vdd sg13_lv_pmos w=1u l=0.13u
xaboveinvn aboven underraw vss vss sg13_lv_nmos w=0.5u l=0.13u
xcatchover vddl vdd vss overraw clr overseen overseenb tia_detect_catch
xcatchabove vddl vdd vss aboven clr aboveseen aboveseenb tia_detect_catch

* read on the fall of clkg: the flops take clkb as their clock; they
* invert, so over is overseen and under is the complement of aboveseen
xflopover vdd vddl vss overseenb clkb clkg pdb over tia_detect_flop
xflopunder vdd vddl vss aboveseen clkb clkg pdb under tia_detect_flop
.ends tia_detect

* continuous-time comparator: decision low while plus is above minus
* 5 uA tail, mirror load, then a common-source stage to the rails
.subckt tia_detect_cmp vdd vss minus plus iref_th pd pdb decision
* 4u x 1u pair: some 1.5 mV of offset, a sixth of a unit
xtail tail iref_th vss vss sg13_lv_nmos w=2u l=2u
xpairm diode minus tail vss sg13_lv_nmos w=4u l=1u
xpairp first plus tail vss sg13_lv_nmos w=4u l=1u
* At 1.08 V, top's 0.94 V leaves the pair's drains little room under the
* load's Vsg. A 2u x 1u load put the pair in triode at V_over, so first fell
* only 20 mV below diode and the second stage took 10 ns to turn. 4u x 0.5u
* keeps the load's area and lowers its Vsg by 70 mV
xloadd diode diode vdd vdd sg13_lv_pmos w=4u l=0.5u
xloadm first diode vdd vdd sg13_lv_pmos w=4u l=0.5u
* second stage a copy of the load on half the sink unit's 5 uA: at balance
* it carries the load's 2.5 uA, with half the gate area the 4u x 1u had
xsecond rail first vdd vdd sg13_lv_pmos w=4u l=0.5u
xsink rail iref_th vss vss sg13_lv_nmos w=1u l=2u
* powered down: second stage off, its output low
xoffgate first pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffrail rail pd vss vss sg13_lv_nmos w=0.5u l=0.13u
* restoring inverter, so the flop sees sharp levels
xinvp decision rail vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn decision rail vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends tia_detect_cmp

* event catcher: setn low sets q high at once, and holds the pull-down off,
* so a set dominates the clear; clr high clears q once setn is high again.
* The PMOS bodies on vdd, the sources on the logic's vddl
.subckt tia_detect_catch vddl vdd vss setn clr q qb
xsetp q setn vddl vdd sg13_lv_pmos w=1u l=0.13u
xsetn q setn hold vss sg13_lv_nmos w=0.5u l=0.13u
* the keeper holds q low through qb, or the clear pulls it low
xkeepn hold qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xclearn hold clr vss vss sg13_lv_nmos w=0.5u l=0.13u
* the keeper holds q high through qb, until the clear
xkeepp1 q qb keep vdd sg13_lv_pmos w=1u l=0.13u
xkeepp2 keep clr vddl vdd sg13_lv_pmos w=1u l=0.13u
xinvp qb q vddl vdd sg13_lv_pmos w=1u l=0.13u
xinvn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends tia_detect_catch

* positive-edge static flop, transmission gates; pdb low clears q to low
* its PMOS sources on the logic's supply vddl, their bodies on vdd
* d arrives inverted from the catcher, so q is the decision itself.
* In power-down clk is held high, so the master holds: its feedback NAND
* with pdb sets m1 high, which takes q low through the open slave
.subckt tia_detect_flop vdd vddl vss d clk clkb pdb q
* master, open while clk is low
xm1n d clkb m1 vss sg13_lv_nmos w=0.5u l=0.13u
xm1p d clk m1 vdd sg13_lv_pmos w=1u l=0.13u
xm2p m2 m1 vddl vdd sg13_lv_pmos w=1u l=0.13u
xm2n m2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* feedback NAND with pdb
xm3p1 m3 m2 vddl vdd sg13_lv_pmos w=1u l=0.13u
xm3p2 m3 pdb vddl vdd sg13_lv_pmos w=1u l=0.13u
xm3n1 m3 m2 m3mid vss sg13_lv_nmos w=1u l=0.13u
xm3n2 m3mid pdb vss vss sg13_lv_nmos w=1u l=0.13u
xm4n m3 clk m1 vss sg13_lv_nmos w=0.5u l=0.13u
xm4p m3 clkb m1 vdd sg13_lv_pmos w=1u l=0.13u
* slave, open while clk is high
xs1n m2 clk s1 vss sg13_lv_nmos w=0.5u l=0.13u
xs1p m2 clkb s1 vdd sg13_lv_pmos w=1u l=0.13u
xs2p hold s1 vddl vdd sg13_lv_pmos w=1u l=0.13u
xs2n hold s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xs3p s3 hold vddl vdd sg13_lv_pmos w=1u l=0.13u
xs3n s3 hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xs4n s3 clkb s1 vss sg13_lv_nmos w=0.5u l=0.13u
xs4p s3 clk s1 vdd sg13_lv_pmos w=1u l=0.13u
* output inverter
xqp q hold vddl vdd sg13_lv_pmos w=1u l=0.13u
xqn q hold vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends tia_detect_flop
