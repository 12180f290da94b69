* auto_phase: automatic ranging on 1010 light synchronous with clk, in two phases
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
* counts clock samples, and 1e-3 runs it in 55 to 60% of the time with the
* same figures (design note, Step and length)
.option reltol=1e-3
.param supplyac=0

* the pins name the top of the ladder: high, for the standard photodiode
vrange1 range1drive 0 {vdd}
rrange1 range1drive rng1 1k
vrange0 range0drive 0 0
rrange0 range0drive rng0 1k

* auto low from 4.815 us to 4.915 us, between the phases: the controller
* goes back to the top, and its blank falls to 4 samples. Both edges come
* 5 ns after a rising edge of clk, clear of the controller's sampling
vauto autodrive 0 pwl(0 {vdd} 4.815u {vdd} 4.8151u 0 4.915u 0 4.9151u {vdd})
rauto autodrive auto 1k

* pd high until 100 ns resets the controller to the top, which counts from
* 2.7 us on. Icarus takes no edge from a level present at time zero, so pd
* dips for 0.2 ns at 1 ns to give the controller's reset its rising edge
vpdown pdowndrive 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 1.25n 0 1.3n {vdd} 100n {vdd} 100.1n 0)
rpdown pdowndrive pd 1k

* 1010 at 100 Mb/s, ones 80 uA and zeros dark, 100 ps edges, 100 ones a phase
* clk's rising edges cross half the supply at 10 ns + k x 20 ns. In phase A,
* from 2.805 us, each one is centred on a rising edge. In phase B, from
* 5.015 us, each one is centred between two, once the 4 samples of blank
* after auto's return are over
ilighta in 0 pulse(0 80u 2.80495u 100p 100p 9.9n 20n 100)
ilightb in 0 pulse(0 80u 5.01495u 100p 100p 9.9n 20n 100)
xdut vdd 0 in out rng1 rng0 pd iref clk auto sel1 sel0 hogback_tia
xpd in 0 photodiode

.control
save v(out) v(sel1) v(sel0) v(auto) v(xdut.xopen.under) v(xdut.xopen.clkg)
* 0.5 ns cap; the sources' edges are breakpoints
tran 0.5n 7.05u
if $sim_status gt 0
  echo "auto_error: the transient failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
let under = v(xdut.xopen.under)
let clkg = v(xdut.xopen.clkg)
wrdata phase.txt v(out) v(sel1) v(sel0) v(auto) under clkg
.endc
.end
