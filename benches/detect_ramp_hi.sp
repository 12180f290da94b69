* detect_ramp_hi: both thresholds as photocurrent, high range, on a slow ramp
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
* KLU solves these transients several times faster than the default solver;
* it has no noise analysis, so it is set deck by deck
.option klu
.param range1=1 range0=0 pdown=0 supplyac=0

* light in uA on a node, so the post-script reads it beside the decisions
* 1.2 to 25.2 uA over 1.2 us from 100 ns: 0.4 uA a clock period, 2% of over.
* Held at 1.2 uA for the first 100 ns, where the decisions settle, 2 uA under
* the lowest under threshold; it ends past over's 24 uA limit
vlight light 0 pwl(0 1.2 100n 1.2 1.3u 25.2)
bpd in 0 i=1e-6*v(light)

* the pins' variant: with auto low the controller only passes the pins on,
* and the decisions are read at the detector itself
xdut vdd 0 in out rng1 rng0 pd iref clk hogback_tia_fixed
xpd in 0 photodiode

.control
save v(light) v(out) v(xdut.clkg) v(xdut.over) v(xdut.under)
tran 0.5n 1.3u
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
