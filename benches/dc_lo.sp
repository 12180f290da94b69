* dc_lo: low-range transfer and switch on-resistance, swept to 300 uA (2.5 x 120 uA)
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
.param range1=0 range0=0 pdown=0 supplyac=0

ipd in 0 dc 0
xdut vdd 0 in out rng1 rng0 pd iref clk hogback_tia_fixed
xpd in 0 photodiode

.control
set wr_singlescale
set wr_vecnames
dc ipd 0 300u 1u
let vin = v(in)
let vout = v(out)
let vsw = v(xdut.xopen.xcore.sw_l)
wrdata dc.txt vin vsw vout
.endc
.end
