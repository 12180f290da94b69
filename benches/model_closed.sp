* model_closed: the high range closed on transistors, for the model's comparison
* runs in the sign-off run folder, beside its header and extracted netlist
.include header.spice
.include cells.spice
.include ../cells/tia_bias.sp
.include ../cells/tia_ref.sp
.include ../cells/hogback_tia.sp
.include include/fixtures.sp
.param rangehigh=1 supplyac=0

ipd in 0 dc 0 ac 1
xdut vdd 0 in out rng iref hogback_tia

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1e5 1e10
let zt = mag(v(out))
wrdata closed.txt zt
.endc
.end
