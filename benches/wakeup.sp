* wakeup: from the power-down operating point, pd falls at 1 us
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.param range1=1 range0=0 supplyac=0

* range pins through 1 kohm
vrange1 range1drive 0 {range1*vdd}
rrange1 range1drive rng1 1k
vrange0 range0drive 0 {range0*vdd}
rrange0 range0drive rng0 1k

* pd high from time 0, falls at 1 us with a 1 ns edge
vpdown pdowndrive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpdown pdowndrive pd 1k

ipd in 0 dc 0
xdut vdd 0 in out rng1 rng0 pd iref hogback_tia
xpd in 0 photodiode

.control
save v(out) v(pd) v(supply) i(vsupply) v(xdut.xopen.ref) v(xdut.xopen.xref.window)

* no transient fallback for the operating point, so a failed one stops here
optran 1 1 1 0 10u 0
op
if $sim_status gt 0
  echo "wakeup_error: the power-down operating point did not converge"
  quit 1
end
let pd_start = v(pd)
let out_start = v(out)
print pd_start out_start

tran 2n 32u
if $sim_status gt 0
  echo "wakeup_error: the transient did not finish"
  quit 1
end
set wr_singlescale
set wr_vecnames
let supply_ma = -1e3*i(vsupply)
let ref = v(xdut.xopen.ref)
wrdata wakeup.txt v(pd) supply_ma v(out) ref

* final and rest from the run's last 2 us
let pd_half = 0.5*v(supply)[0]
meas tran pd_fall when v(pd)=pd_half fall=1
meas tran supply_final avg i(vsupply) from=30u to=32u
meas tran out_rest avg v(out) from=30u to=32u
meas tran ref_rest avg v(xdut.xopen.ref) from=30u to=32u

* last entry into each band; a failed meas keeps the sentinel
let supply_error = abs(i(vsupply) - supply_final) - 0.01*abs(supply_final)
let out_error = abs(v(out) - out_rest) - 2m
let supply_in = -1
let out_in = -1
meas tran supply_in when supply_error=0 fall=last
meas tran out_in when out_error=0 fall=last

* both must end inside their band and have entered it after the fall
let last_point = length(supply_error) - 1
let supply_ok = (supply_error[last_point] lt 0) & (supply_in gt pd_fall)
let out_ok = (out_error[last_point] lt 0) & (out_in gt pd_fall)
if supply_ok & out_ok
  let supply_us = (supply_in - pd_fall)*1e6
  let out_us = (out_in - pd_fall)*1e6
  let wake_us = max(supply_us, out_us)
  print supply_us out_us wake_us
else
  echo "wakeup_error: supply current or out not settled by the end of the run"
end

* fast-settle window: its length, and ref's largest excursion after it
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
