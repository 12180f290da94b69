* model_ports_lo: admittances of the low range's core opened at ing
* the model bench adds the corner's header and the three extracted leaves after the title
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
.param range1=0 range0=0 pdown=0 supplyac=0

xdut vdd 0 in ing out rng1 rng0 pd iref clk over under clkg hogback_tia_fixed_open
xpd in 0 photodiode

.include include/ports.sp
.end
