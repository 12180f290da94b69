* range_change: low, mid, high, low with 2 uA of light, settling after each change
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
* KLU solves these transients several times faster than the default solver;
* it has no noise analysis, so it is set deck by deck
.option klu
* XSPICE sets trtol to 1 once the controller's a-devices are in, a half more
* timepoints than the default 7. 7 stopped auto_data at ff_hot on a step too
* small; 5 ran it in 70% of the time
.option xtrtol=5
.param pdown=0 supplyac=0 automode=0
.param ilight=2u

* codes 00, 01, 11, 00 held 100 ns each, 100 ps edges through 1 kohm
vrange1 range1drive 0 pwl(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0)
rrange1 range1drive rng1 1k
vrange0 range0drive 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
rrange0 range0drive rng0 1k
vpdown pdowndrive 0 {pdown*vdd}
rpdown pdowndrive pd 1k
vauto autodrive 0 {automode*vdd}
rauto autodrive auto 1k

ipd in 0 dc {ilight}
xdut vdd 0 in out rng1 rng0 pd iref clk auto sel1 sel0 hogback_tia
xpd in 0 photodiode

.control
* the error control sets the steps through each change; the cap only fills the holds
tran 100p 400n
set wr_singlescale
set wr_vecnames
wrdata range.txt v(out) v(rng1) v(rng0)

* each segment's level: out over its last 10 ns
meas tran level_low avg v(out) from=90n to=100n
meas tran level_mid avg v(out) from=190n to=200n
meas tran level_high avg v(out) from=290n to=300n
meas tran level_end avg v(out) from=390n to=400n

* settling: the last instant out is more than 5 mV off the new level, after the
* change; none at all reads 0
let off_mid = (abs(v(out) - level_mid) gt 5m) * (time gt 100n) * (time le 200n)
let off_high = (abs(v(out) - level_high) gt 5m) * (time gt 200n) * (time le 300n)
let off_end = (abs(v(out) - level_end) gt 5m) * (time gt 300n) * (time le 400n)
let last_mid = vecmax(off_mid*time)
let last_high = vecmax(off_high*time)
let last_end = vecmax(off_end*time)
let late_mid = last_mid - 100n
let settle_mid_ns = 1e9*(late_mid + abs(late_mid))/2
let late_high = last_high - 200n
let settle_high_ns = 1e9*(late_high + abs(late_high))/2
let late_end = last_end - 300n
let settle_low_ns = 1e9*(late_end + abs(late_end))/2

* a level that did not follow the code is no settling: the step must have its sign
if level_mid > level_low & level_high > level_mid & level_end < level_high
  let worst = settle_mid_ns
  if settle_high_ns > worst
    let worst = settle_high_ns
  end
  if settle_low_ns > worst
    let worst = settle_low_ns
  end
  let settle_ns = worst
  print settle_mid_ns settle_high_ns settle_low_ns settle_ns
else
  echo "range_error: out did not step with the range code"
end
let step_mid_mv = 1e3*(level_mid - level_low)
let step_high_mv = 1e3*(level_high - level_mid)
let step_low_mv = 1e3*(level_end - level_high)
print step_mid_mv step_high_mv step_low_mv
.endc
.end
