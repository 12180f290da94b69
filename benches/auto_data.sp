* auto_data: automatic ranging on 6 us of PRBS-7 light at 100 Mb/s
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
* KLU solves these transients several times faster than the default solver;
* it has no noise analysis, so it is set deck by deck
.option klu
* XSPICE sets trtol to 1 once the controller's a-devices are in, a half more
* timepoints than the default 7. 7 stopped auto_data at ff_hot on a step too
* small; 5 ran it in 70% of the time
.option xtrtol=5
* The sign-off's reltol of 1e-4 serves the small-signal rows; this deck
* counts clock samples. 1e-3 stopped it on a step too small, 3e-4 runs it in
* 60% of the time with the same figures (design note, Step and length)
.option reltol=3e-4
.param supplyac=0

* the pins name the top of the ladder: high, for the standard photodiode
vrange1 range1drive 0 {vdd}
rrange1 range1drive rng1 1k
vrange0 range0drive 0 0
rrange0 range0drive rng0 1k
vauto autodrive 0 {vdd}
rauto autodrive auto 1k

* pd high until 100 ns resets the controller to the top, which counts from
* 2.7 us on. Icarus takes no edge from a level present at time zero, so pd
* dips for 0.2 ns at 1 ns to give the controller's reset its rising edge
vpdown pdowndrive 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 1.25n 0 1.3n {vdd} 100n {vdd} 100.1n 0)
rpdown pdowndrive pd 1k

* ones 40 uA, zeros dark, from 2.8 us
.include include/prbs7_light.sp
xdut vdd 0 in out rng1 rng0 pd iref clk auto sel1 sel0 hogback_tia
xpd in 0 photodiode

.control
save v(out) v(sel1) v(sel0)
* 0.5 ns cap; the sources' edges are breakpoints
tran 0.5n 8.8u
if $sim_status gt 0
  echo "auto_error: the transient failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata data.txt v(out) v(sel1) v(sel0)
.endc
.end
