* detect_ramp_lo: both thresholds as photocurrent, low range, on a slow ramp, for the datasheet
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
* the default solver, not KLU: with the detector's logic on vddl, KLU found no
* operating point for this deck at ss_cold, in any of its steppings, where the
* default solver finds it at once. It is a datasheet deck, so the time is spent
.param range1=0 range0=0 pdown=0 supplyac=0

* light in uA on a node, so the post-script reads it beside the decisions
* 0 to 40 uA over 1 us from 100 ns, 0.8 uA a clock period, then on to
* 200 uA over 1.6 us, 2 uA a period
vlight light 0 pwl(0 0 100n 0 1.1u 40 2.7u 200)
bpd in 0 i=1e-6*v(light)

* the pins' variant: with auto low the controller only passes the pins on,
* and the decisions are read at the detector itself
xdut vdd 0 in out rng1 rng0 pd iref clk hogback_tia_fixed
xpd in 0 photodiode

.control
save v(light) v(out) v(xdut.clkg) v(xdut.over) v(xdut.under)
tran 0.5n 2.7u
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
