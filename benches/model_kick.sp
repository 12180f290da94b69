* model_kick: the clock's kick on out for the link model, dark, high range
* the model bench adds the corner's header and the extracted leaves after the title.
* It is detect_kick cut to 100 ns: the model reads the last two clock periods,
* since from the second period on each period's kick repeats to 0.1%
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
tran 10p 100n
if $sim_status gt 0
  echo "detect_error: the transient failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(out) v(clk)
.endc
.end
