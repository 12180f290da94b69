* detect_ramp_mid: under's threshold as photocurrent, mid range, on a slow ramp
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
* KLU solves these transients several times faster than the default solver;
* it has no noise analysis, so it is set deck by deck
.option klu
.param range1=0 range0=1 pdown=0 supplyac=0

* light in uA on a node, so the post-script reads it beside the decisions
* 4 to 14 uA over 1 us from 100 ns, 0.2 uA a clock period, 2% of under.
* Held at 4 uA for the first 100 ns, where the decisions settle, 3.3 uA under
* the lowest under threshold; it ends past under's 13 uA limit.
* over, near 50 uA, is for the datasheet alone: detect_ramp_mid_over
vlight light 0 pwl(0 4 100n 4 1.1u 14)
bpd in 0 i=1e-6*v(light)

* the pins' variant: with auto low the controller only passes the pins on,
* and the decisions are read at the detector itself
xdut vdd 0 in out rng1 rng0 pd iref clk hogback_tia_fixed
xpd in 0 photodiode

.control
save v(light) v(out) v(xdut.clkg) v(xdut.over) v(xdut.under)
tran 0.5n 1.1u
if $sim_status gt 0
  echo "detect_error: the transient failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
let light_ua = v(light)
let clkg = v(xdut.clkg)
let over = v(xdut.over)
let under = v(xdut.under)
wrdata ramp.txt light_ua v(out) clkg over under
.endc
.end
