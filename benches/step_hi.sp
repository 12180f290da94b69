* step_hi: small photocurrent step in the high range, overshoot
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
* KLU solves these transients several times faster than the default solver;
* it has no noise analysis, so it is set deck by deck
.option klu
.param range1=1 range0=0 pdown=0 supplyac=0
.param istep=2u

* step at 5 ns with a 100 ps edge
ipd in 0 dc 0 pwl(0 0 5n 0 5.1n {istep})
xdut vdd 0 in out rng1 rng0 pd iref clk hogback_tia_fixed
xpd in 0 photodiode

.control
* 25 ps cap: the PWL corners and clock edges are breakpoints, so the edges keep their steps
tran 25p 40n
meas tran rest avg v(out) from=2n to=5n
meas tran final avg v(out) from=32n to=40n
meas tran peak max v(out) from=5n to=40n
* overshoot over the settled step, never below zero; a step that does not
* rise gives no figure, so the row fails rather than reading 0
let rise = final - rest
if rise > 0
  let over = 100*(peak - final)/rise
  let overshoot_pct = (over + abs(over))/2
  print overshoot_pct
else
  echo "step_error: the output did not rise with the photocurrent step"
end
.endc
.end
