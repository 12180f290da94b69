* psrr: supply to out in the high range, for the datasheet's supply-rejection table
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
ac dec 20 1e2 1e10
let gain = mag(v(out)/v(supply))
wrdata psrr.txt gain
meas ac gain_1khz find gain at=1e3
meas ac gain_1mhz find gain at=1e6
meas ac gain_100mhz find gain at=1e8
let supply_db_1khz = 20*log10(gain_1khz)
let supply_db_1mhz = 20*log10(gain_1mhz)
let supply_db_100mhz = 20*log10(gain_100mhz)
print supply_db_1khz supply_db_1mhz supply_db_100mhz
.endc
.end
