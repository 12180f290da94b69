* overload_hi: 200 uA for 20 ns into the high range, recovery and the input's dip
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
* KLU solves these transients several times faster than the default solver;
* it has no noise analysis, so it is set deck by deck
.option klu
.param range1=1 range0=0 pdown=0 supplyac=0
.param ipulse=200u

* pulse from 10 ns to 30 ns with 100 ps edges
ipd in 0 dc 0 pwl(0 0 10n 0 10.1n {ipulse} 30.1n {ipulse} 30.2n 0)
xdut vdd 0 in out rng1 rng0 pd iref clk hogback_tia_fixed
xpd in 0 photodiode

.control
* 25 ps cap: the PWL corners and clock edges are breakpoints, so the edges keep their steps
tran 25p 130n
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(out) v(in)
meas tran rest avg v(out) from=5n to=10n
meas tran peak max v(out) from=10n to=40n
meas tran in_min_v min v(in) from=10n to=60n

* the last instant out is more than 10 mV off rest after the pulse ends
let off = (abs(v(out) - rest) gt 10m) * (time gt 30.2n)
let last = vecmax(off*time)
* a pulse that did not lift out is no recovery
if peak - rest > 0.1
  let late = last - 30.2n
  let recover_ns = 1e9*(late + abs(late))/2
  print recover_ns in_min_v
else
  echo "overload_error: out did not rise with the pulse"
end
.endc
.end
