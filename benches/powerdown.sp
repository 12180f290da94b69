* powerdown: supply current and output level with pd held high
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
* KLU solves these transients several times faster than the default solver;
* it has no noise analysis, so it is set deck by deck
.option klu
* XSPICE sets trtol to 1 once the controller's a-devices are in, a half more
* timepoints than the default 7. 7 stopped auto_data at ff_hot on a step too
* small; 5 ran it in 70% of the time
.option xtrtol=5
.param range1=1 range0=0 pdown=1 supplyac=0

ipd in 0 dc 0
xdut vdd 0 in out rng1 rng0 pd iref clk auto sel1 sel0 hogback_tia
xpd in 0 photodiode

.control
save v(out) v(iref) i(vsupply)

* no transient fallback for the operating point, so a failed one stops the
* run. It is the transient's own: a separate op would use up the controller's
* one Icarus run
optran 1 1 1 0 10u 0
* the error control sets the steps at the clock edges; the cap only fills between
tran 5n 2u
if $sim_status gt 0
  echo "powerdown_error: the operating point or the transient failed"
  quit 1
end

* the supply's own current, drawn out of it, as a magnitude
meas tran drawn avg i(vsupply) from=0.5u to=2u
meas tran out_v max v(out) from=0.5u to=2u
meas tran iref_v avg v(iref) from=0.5u to=2u
let supply_ua = abs(drawn)*1e6
print supply_ua out_v iref_v
.endc
.end
