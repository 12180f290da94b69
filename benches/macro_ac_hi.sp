* macro_ac_hi: the whole drawn macro in the high range, wiring between its leaves included
* signoff supplies hogback_tia_analog as the macro's extracted netlist
.include include/fixtures.sp
.include include/pins.sp
.param range1=1 range0=0 pdown=0 supplyac=0

ipd in 0 dc 0 ac 1
xdut vdd 0 in out rng1 rng0 pd iref hogback_tia_analog
xpd in 0 photodiode

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1e5 1e10
let zt = mag(v(out))
wrdata ac.txt zt
.endc
.end
