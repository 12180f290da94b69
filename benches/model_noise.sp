* model_noise: the amplifier's input voltage noise, core opened at ing
* in and ing are AC-grounded and out is free, so the spectrum referred to
* vport_ing is the pair's, the mirror's and the bias's noise at the gate
* the model bench adds the corner's header and the three extracted leaves after the title
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
.param range1=1 range0=0 pdown=0 supplyac=0

xdut vdd 0 in ing out rng1 rng0 pd iref clk over under clkg hogback_tia_fixed_open
xpd in 0 photodiode

* DC loop through 1 kH, AC grounds through 1 mF, as in model_ports
lclose in ing 1k
vport_in drive_in 0 dc 0 ac 0
cport_in drive_in in 1m
vport_ing drive_ing 0 dc 0 ac 1
cport_ing drive_ing ing 1m

.control
set wr_singlescale
set wr_vecnames
noise v(out) vport_ing dec 20 1e5 1e10
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
