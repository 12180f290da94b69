* hogback_tia_analog: the drawn macro so far, the TIA core with its bias mirror and reference divider

* loop opened at ing
.subckt hogback_tia_analog_open vdd vss in ing out rng1 rng0 pd iref
xbias vdd vss iref vbp pd iref_th tia_bias
xref vdd vss ref pd tia_ref
xcore vdd vss in ing out ref vbp rng1 rng0 pd tia_core
.ends hogback_tia_analog_open

* ing joined to in; the detector's threshold current ends at the bias leaf
.subckt hogback_tia_analog vdd vss in out rng1 rng0 pd iref
xopen vdd vss in in out rng1 rng0 pd iref hogback_tia_analog_open
.ends hogback_tia_analog
