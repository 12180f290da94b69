* loop_mid_small: broken-loop gain of the mid range with the standard photodiode, by Tian's probe at in/ing
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.include include/pins.sp
.param range1=0 range0=1 pdown=0 supplyac=0
.param probe_v=1 probe_i=0

* probe: + on the feedback side (in), - on the amplifier side (ing)
ipd in 0 dc 0
vprobe in ing dc 0 ac {probe_v}
iprobe 0 in dc 0 ac {probe_i}
xdut vdd 0 in ing out rng1 rng0 pd iref clk over under clkg hogback_tia_fixed_open
xpd in 0 photodiode

.control
* voltage injection
ac dec 50 1e4 1e11
let v1 = v(in)
let i1 = i(vprobe)
* current injection
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 50 1e4 1e11
let v2 = v(in)
let i2 = i(vprobe)
let loopgain = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))

let gain = mag(loopgain)
let phase = 180/pi*cph(loopgain)
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain phase
meas ac low find gain at=1e5
meas ac crossover when gain=1 fall=1
meas ac phase_c find phase at=crossover
* a loop that starts at +-180 degrees is positive feedback: its margin goes negative
let pm_deg = 180 + phase_c - 2*abs(phase[0])
let crossover_mhz = crossover/1e6
let a0_db = 20*log10(low)
print pm_deg crossover_mhz a0_db
.endc
.end
