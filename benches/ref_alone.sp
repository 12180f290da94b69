* ref_alone: the reference leaf alone, transfer from the supply to ref under the pair's gate
.include ../cells/tia_ref.sp
.include include/pins.sp
.param range1=1 range0=0 pdown=0 supplyac=1

* the fixtures' supply, the package's 0.5 ohm, written out here: the shared
* fixture file also loads the whole circuit's out, which this leaf doesn't have
vsupply supply 0 dc {vdd} ac {supplyac}
rsupply supply vdd 0.5

xdut vdd 0 ref pd tia_ref

* the two M1 units of the core's pair, gates on ref. Their sources, wells and
* drains sit at the rest levels of the whole circuit's schematic .op at tt:
* cs 0.787 V and d1 0.385 V
vcs cs 0 0.787
vd1 d1 0 0.385
xm1a d1 ref cs cs sg13_lv_pmos w=50u l=0.13u ng=10
xm1b d1 ref cs cs sg13_lv_pmos w=50u l=0.13u ng=10

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1 1e8
let gain = mag(v(ref)/v(supply))
wrdata ref.txt gain
.endc
.end
