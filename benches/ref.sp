* ref: reference filter, transfer from the supply to the pair's gate
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
.param range1=1 range0=0 pdown=0 supplyac=1

ipd in 0 dc 0
xdut vdd 0 in out rng1 rng0 pd iref clk hogback_tia_fixed
xpd in 0 photodiode

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1 1e8
let gain = mag(v(xdut.xopen.ref)/v(supply))
wrdata ref.txt gain
.endc
.end
