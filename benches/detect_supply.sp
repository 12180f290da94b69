* detect_supply: the logic's own supply vddl, the detector alone, dark, clk running
.include ../cells/tia_detect.sp
* KLU solves these transients several times faster than the default solver;
* it has no noise analysis, so it is set deck by deck
.option klu
.param supplyac=0

* the detector as in detect_power: its own supply, the threshold current
* drawn from it, out and ref at their dark levels
vdetect vdd 0 {vdd}
ithreshold vdd iref_th 10u
vref ref 0 {vdd/6}
vout out 0 {vdd/6 + 21m}

* the fixtures' clock
vclk clkdrive 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clkdrive clk 100
vpd pd 0 0

xdut vdd 0 out ref iref_th clk pd over under clkg tia_detect

.control
save v(vdd) v(xdut.vddl) v(clkg)
tran 10p 200n
if $sim_status gt 0
  echo "detect_error: the transient failed"
  quit 1
end
* five whole clock periods, after the flops' first edges: the unit's mean
* drop, and vddl's deepest dip below vdd at the clock's edges
let drop = v(vdd) - v(xdut.vddl)
meas tran drop_mean avg drop from=100n to=200n
meas tran drop_peak max drop from=100n to=200n
let logic_drop_mv = drop_mean*1e3
let logic_dip_mv = drop_peak*1e3
print logic_drop_mv logic_dip_mv
* the gated clock still swings rail to rail on the filtered supply
meas tran clkg_high max v(clkg) from=100n to=200n
let clkg_high_v = clkg_high
print clkg_high_v
.endc
.end
