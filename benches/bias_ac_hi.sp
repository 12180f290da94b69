* bias_ac_hi: the high range closed around the drawn bias, and the tail current it sets
* the core, reference and detector leaves stay schematic in this configuration
.include ../cells/tia_core.sp
.include ../cells/tia_ref.sp
.include ../cells/tia_detect.sp
.include include/fixtures.sp
.include include/pins.sp
.param range1=1 range0=0 pdown=0 supplyac=0

* the leaves joined as in hogback_tia, in on ing, with the core's supply
* through a 0 V meter so its current is the tail's
xbias vdd 0 iref vbp pd iref_th tia_bias
xref vdd 0 ref pd tia_ref
vtail vdd vdd_core 0
xcore vdd_core 0 in in out ref vbp rng1 rng0 pd tia_core
xdetect vdd 0 out ref iref_th clk pd over under clkg tia_detect

ipd in 0 dc 0 ac 1
xpd in 0 photodiode

.control
set wr_singlescale
set wr_vecnames
op
let tail_ma = i(vtail) * 1e3
print tail_ma
ac dec 50 1e5 1e10
let zt = mag(v(out))
wrdata ac.txt zt
.endc
.end
