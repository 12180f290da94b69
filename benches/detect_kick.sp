* detect_kick: the clock's kick on out, dark, high range
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
* KLU solves these transients several times faster than the default solver;
* it has no noise analysis, so it is set deck by deck
.option klu
.param range1=1 range0=0 pdown=0 supplyac=0

* a kick of 0.05 mV is 2e-4 of out's level, under reltol's resolution, so
* this deck solves to 1e-6
.option reltol=1e-6

* the pins' variant: the controller only passes the pins with auto low and
* draws nothing, and its start-up code change would leave a slow tail here
ipd in 0 dc 0
xdut vdd 0 in out rng1 rng0 pd iref clk hogback_tia_fixed
xpd in 0 photodiode

.control
* the 50 ps cap binds only between clock edges; at each kick reltol holds
* the step near 9 ps
tran 50p 200n
if $sim_status gt 0
  echo "detect_error: the transient failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(out) v(clk)
.endc
.end
