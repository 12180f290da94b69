* power_analog: supply power at rest of the IP without the detector
.include ../cells/hogback_tia_analog.sp
.include include/fixtures.sp
.include include/pins.sp
* KLU solves these transients several times faster than the default solver;
* it has no noise analysis, so it is set deck by deck
.option klu
.param range1=1 range0=0 pdown=0 supplyac=0

* the drawn analog leaves alone: core, bias and reference; the detector's
* own power is detect_power's
ipd in 0 dc 0
xdut vdd 0 in out rng1 rng0 pd iref hogback_tia_analog
xpd in 0 photodiode

.control
tran 10p 40n
let drawn = -v(supply)*i(vsupply)
meas tran watts avg drawn from=20n to=40n
let mw = watts*1e3
let ma = mw/v(supply)[0]
print mw ma
.endc
.end
