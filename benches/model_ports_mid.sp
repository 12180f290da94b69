* model_ports_mid: admittances of the mid range's core opened at ing, large photodiode
* the model bench adds the corner's header and the three extracted leaves after the title
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
.param range1=0 range0=1 pdown=0 supplyac=0

xdut vdd 0 in ing out rng1 rng0 pd iref clk over under clkg hogback_tia_fixed_open
xpd in 0 photodiode_large

.include include/ports.sp
.end
