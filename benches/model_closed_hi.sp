* model_closed_hi: the high range closed as in the product
* the model bench adds the corner's header and the three extracted leaves after the title
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
.param range1=1 range0=0 pdown=0 supplyac=0

ipd in 0 dc 0 ac 1
xdut vdd 0 in out rng1 rng0 pd iref clk hogback_tia_fixed
xpd in 0 photodiode

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1e5 1e10
let zt = mag(v(out))
wrdata ac.txt zt
.endc
.end
