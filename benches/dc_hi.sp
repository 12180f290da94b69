* dc_hi: high-range transfer, switch on-resistance and rest headroom
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
.param range1=1 range0=0 pdown=0 supplyac=0

ipd in 0 dc 0
xdut vdd 0 in out rng1 rng0 pd iref clk hogback_tia_fixed
xpd in 0 photodiode

.control
set wr_singlescale
set wr_vecnames
* to 150 uA, 2.5 times the high range's linear input of about 60 uA
dc ipd 0 150u 0.5u
let vin = v(in)
let vout = v(out)
let vsw = v(xdut.xopen.xcore.sw_h)
wrdata dc.txt vin vsw vout

* rest headroom of the tail, M1 and M4
let tail_vsd_mv = 1e3*(v(vdd)[0] - v(xdut.xopen.xcore.cs)[0])
let m1_vsd_mv = 1e3*(v(xdut.xopen.xcore.cs)[0] - v(xdut.xopen.xcore.d1)[0])
let m4_vds_mv = 1e3*v(out)[0]
let offset_mv = 1e3*(v(in)[0] - v(xdut.xopen.ref)[0])
print tail_vsd_mv m1_vsd_mv m4_vds_mv offset_mv
.endc
.end
