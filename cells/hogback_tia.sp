* hogback_tia: TIA core with its bias mirror and reference divider

* loop opened at ing for the stability benches
.subckt hogback_tia_open vdd vss in ing out rng1 rng0 pd iref
xbias vdd vss iref vbp pd tia_bias
xref vdd vss ref pd tia_ref
xcore vdd vss in ing out ref vbp rng1 rng0 pd tia_core
.ends hogback_tia_open

* the product: ing joined to in, nothing else
.subckt hogback_tia vdd vss in out rng1 rng0 pd iref
xopen vdd vss in in out rng1 rng0 pd iref hogback_tia_open
.ends hogback_tia
