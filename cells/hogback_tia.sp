* hogback_tia: the whole IP, its range set by the pins or, with auto high, by the light

* the range as the pins set it, with the detector on out; loop opened at ing
* With auto low the controller only passes the pins on, so the analyses that
* d_cosim cannot serve (op, ac, noise, dc sweeps) run on this
.subckt hogback_tia_fixed_open vdd vss in ing out rng1 rng0 pd iref clk over under clkg
xbias vdd vss iref vbp pd iref_th tia_bias
xref vdd vss ref pd tia_ref
xcore vdd vss in ing out ref vbp rng1 rng0 pd tia_core
xdetect vdd vss out ref iref_th clk pd over under clkg tia_detect
.ends hogback_tia_fixed_open

.subckt hogback_tia_fixed vdd vss in out rng1 rng0 pd iref clk
xopen vdd vss in in out rng1 rng0 pd iref clk over under clkg hogback_tia_fixed_open
.ends hogback_tia_fixed

* the range controller from its RTL, compiled by Icarus
* 200 ps from the clock to its outputs, as a small flop's
.model range_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/range_ctrl.vvp"] delay=200p

* into the controller: one threshold at half the supply. A band between two
* thresholds reads unknown, and Verilog takes 0 to X and X to 1 as two rising
* edges, so every clock edge would count twice
.model range_ctrl_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)

* out of it: 100 ps edges behind 2 kohm, the order of a small standard cell's drive
.model range_ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

* the product, loop opened at ing
* The controller runs on the gated clock, so pd stops it too
.subckt hogback_tia_open vdd vss in ing out rng1 rng0 pd iref clk auto sel1 sel0
xbias vdd vss iref vbp pd iref_th tia_bias
xref vdd vss ref pd tia_ref
xcore vdd vss in ing out ref vbp code1 code0 pd tia_core
xdetect vdd vss out ref iref_th clk pd over under clkg tia_detect
abridgein [clkg pd auto rng1 rng0 over under] [dclk dpd dauto drng1 drng0 dover dunder] range_ctrl_in
actrl [dclk dpd dauto drng1 drng0 dover dunder] [dcode1 dcode0] range_ctrl
abridgeout [dcode1 dcode0 dcode1 dcode0] [drive1 drive0 seldrive1 seldrive0] range_ctrl_out
rcode1 drive1 code1 2k
rcode0 drive0 code0 2k
rsel1 seldrive1 sel1 2k
rsel0 seldrive0 sel0 2k
.ends hogback_tia_open

* the product: ing joined to in
.subckt hogback_tia vdd vss in out rng1 rng0 pd iref clk auto sel1 sel0
xopen vdd vss in in out rng1 rng0 pd iref clk auto sel1 sel0 hogback_tia_open
.ends hogback_tia
