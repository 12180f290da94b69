* pulse_hi: weak photocurrent pulse in the high range
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
* KLU solves these transients several times faster than the default solver;
* it has no noise analysis, so it is set deck by deck
.option klu
.param range1=1 range0=0 pdown=0 supplyac=0
.param ipulse=10u

* 20 ns pulse from 5 ns with 100 ps edges
ipd in 0 dc 0 pwl(0 0 5n 0 5.1n {ipulse} 25.1n {ipulse} 25.2n 0)
xdut vdd 0 in out rng1 rng0 pd iref clk hogback_tia_fixed
xpd in 0 photodiode

.control
set wr_singlescale
set wr_vecnames
* 25 ps cap: the PWL corners and clock edges are breakpoints, so the edges keep their steps
tran 25p 60n
wrdata pulse.txt v(out)
meas tran rest avg v(out) from=2n to=5n
* settled level: the pulse's last 20%
meas tran level avg v(out) from=21.1n to=25.1n
let zt_kohm = (level - rest)/10u/1e3
print zt_kohm
.endc
.end
