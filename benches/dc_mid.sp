* dc_mid: mid-range transfer and switch on-resistance, swept to 150 uA (2.5 x 60 uA)
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
.param range1=0 range0=1 pdown=0 supplyac=0

ipd in 0 dc 0
xdut vdd 0 in out rng1 rng0 pd iref clk hogback_tia_fixed
xpd in 0 photodiode_large

.control
set wr_singlescale
set wr_vecnames
dc ipd 0 150u 0.5u
let vin = v(in)
let vout = v(out)
let vsw = v(xdut.xopen.xcore.sw_m)
wrdata dc.txt vin vsw vout
.endc
.end
