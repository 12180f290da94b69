* detect_power: the detector alone on its own supply, dark, clk running
.include ../cells/tia_detect.sp
* KLU solves these transients several times faster than the default solver;
* it has no noise analysis, so it is set deck by deck
.option klu
.param supplyac=0

* its own supply source, and the threshold current drawn from it, since the
* bias leaf's mirror takes it from the same rail in the IP
vdetect vdd 0 {vdd}
ithreshold vdd iref_th 10u

* out and ref at their dark levels: the divider's vdd/6 and the core's
* offset at tt
vref ref 0 {vdd/6}
vout out 0 {vdd/6 + 21m}

* the fixtures' clock; the decisions and the gated clock feed the
* controller's inputs, which draw nothing
vclk clkdrive 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clkdrive clk 100
vpd pd 0 0

xdut vdd 0 out ref iref_th clk pd over under clkg tia_detect

.control
tran 10p 200n
if $sim_status gt 0
  echo "detect_error: the transient failed"
  quit 1
end
* five whole clock periods, after the flops' first edges
meas tran drawn avg i(vdetect) from=100n to=200n
let detect_mw = -drawn*v(vdd)[0]*1e3
let detect_ua = -drawn*1e6
print detect_mw detect_ua
meas tran over_v avg v(over) from=100n to=200n
meas tran under_v avg v(under) from=100n to=200n
print over_v under_v
.endc
.end
