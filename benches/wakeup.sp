* wakeup: from the power-down operating point, pd falls at 1 us, auto high
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
* KLU solves these transients several times faster than the default solver;
* it has no noise analysis, so it is set deck by deck
.option klu
* XSPICE sets trtol to 1 once the controller's a-devices are in, a half more
* timepoints than the default 7. 7 stopped auto_data at ff_hot on a step too
* small; 5 ran it in 70% of the time
.option xtrtol=5
.param range1=1 range0=0 supplyac=0 automode=1

* range pins through 1 kohm: in auto mode they name the top of the ladder
vrange1 range1drive 0 {range1*vdd}
rrange1 range1drive rng1 1k
vrange0 range0drive 0 {range0*vdd}
rrange0 range0drive rng0 1k

* pd high from time 0, falls at 1 us with a 1 ns edge. Icarus takes no edge
* from a level present at time zero, so pd dips for 0.2 ns at 1 ns to give
* the controller's reset its rising edge; the powered-down IP does not
* notice it
vpdown pdowndrive 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 1.25n 0 1.3n {vdd} 1u {vdd} 1.001u 0)
rpdown pdowndrive pd 1k
vauto autodrive 0 {automode*vdd}
rauto autodrive auto 1k

ipd in 0 dc 0
xdut vdd 0 in out rng1 rng0 pd iref clk auto sel1 sel0 hogback_tia
xpd in 0 photodiode

.control
save v(out) v(pd) v(supply) i(vsupply) v(sel1) v(sel0) v(xdut.xopen.ref) v(xdut.xopen.xref.window)

* no transient fallback for the operating point, so a failed one stops the
* run. It is the transient's own: a separate op would use up the controller's
* one Icarus run
optran 1 1 1 0 10u 0
* its final 2 us come after the last window close (6.3 us, ss_cold)
tran 2n 9u
if $sim_status gt 0
  echo "wakeup_error: the operating point or the transient failed"
  quit 1
end
let pd_start = v(pd)[0]
let out_start = v(out)[0]
print pd_start out_start

* the wake-up itself is judged by the post-script, on the supply current
* averaged over each clock period
set wr_singlescale
set wr_vecnames
let supply_ma = -1e3*i(vsupply)
let ref = v(xdut.xopen.ref)
wrdata wakeup.txt v(pd) supply_ma v(out) ref v(sel1) v(sel0)

* fast-settle window: its length, and ref's largest excursion after it
let pd_half = 0.5*v(supply)[0]
meas tran pd_fall when v(pd)=pd_half fall=1 td=0.5u
meas tran ref_rest avg v(xdut.xopen.ref) from=7u to=9u
let window_on = v(xdut.xopen.xref.window) gt pd_half
let window_close = vecmax(time*window_on)
if window_close gt pd_fall
  let window_us = (window_close - pd_fall)*1e6
  let ref_after = abs(v(xdut.xopen.ref) - ref_rest)*(time gt window_close)
  let ref_after_mv = vecmax(ref_after)*1e3
  print window_us ref_after_mv
else
  echo "wakeup_note: the fast-settle window did not open"
end
.endc
.end
