# hogback-tia: `make` runs the whole circuit at typical, `make test` is what CI runs

VENV := .venv
CONFIG := signoff/hogback_tia.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac_hi ac_lo noise_hi dc_hi dc_lo pulse_hi pulse_lo step_hi step_lo loop_hi loop_lo power ref \
	ac_mid noise_mid dc_mid loop_mid loop_mid_small step_mid powerdown wakeup range_change overload_hi psrr \
	power_analog detect_ramp_hi detect_ramp_mid detect_ramp_mid_over detect_ramp_lo detect_kick detect_power auto_step auto_data \
	auto_phase

# KLayout's Python holds the kit's PCell library
PYTHON_EXE ?= /opt/eda/bin/python3

# benches' post-scripts call python3: take the project's own
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all typical model test pytest budgets signoff crossings layout plots setup clean rtl lint ctrl-bench \
	step-check hold-check cpu-table

all: typical

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# always redrawn: it takes a second, and a patched copy must never keep an old GDS.
# The kit's PCell library writes a fixed file name under TMPDIR as it loads, so
# each copy of the project gets its own TMPDIR or parallel builds collide.
# The leaves come first, because the macro reads their GDS
layout:
	mkdir -p build/tmp
	for script in tia_core tia_bias tia_detect tia_ref hogback_tia_analog; do \
		TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE) layout/$$script.py || exit 1; \
	done

typical: setup layout rtl
	signoff sim $(CONFIG) $(BENCHES) model detect_catch --corner tt --samples 0

# the Python model at typical from fresh block simulations, with its link budget
model: setup layout rtl
	signoff sim $(CONFIG) model --corner tt --out build/model
	python3 -m model.corners build/model/spec

# the datasheet's curves at every corner, and the layout
plots: setup layout rtl
	signoff sim $(CONFIG) ac_hi ac_lo ac_mid noise_hi noise_mid pulse_hi pulse_lo \
		loop_hi loop_lo loop_mid psrr wakeup range_change overload_hi auto_step auto_phase model \
		--samples 0 -j 4 --out build/plots
	python3 model/plots.py build/plots/spec doc/plots
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE) layout/plot_layout.py tia_core tia_detect hogback_tia_analog

test: layout rtl lint pytest budgets signoff

# the range controller: its testbench compiled by Icarus, and a lint of the RTL
rtl: build/rtl/range_ctrl_tb.vvp build/rtl/range_ctrl.vvp

# the controller alone, which the whole-circuit decks run through d_cosim
build/rtl/range_ctrl.vvp: rtl/range_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/range_ctrl.sv

build/rtl/range_ctrl_tb.vvp: rtl/range_ctrl.sv rtl/range_ctrl_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/range_ctrl.sv rtl/range_ctrl_tb.sv

lint:
	verilator --lint-only -Wall rtl/range_ctrl.sv

# the ctrl_bench of the sign-off: prints ctrl_failures and ctrl_unknown. It
# runs the bench that `make rtl` compiled, and builds nothing, because
# signoff may start it at several corners at once
ctrl-bench:
	vvp -n build/rtl/range_ctrl_tb.vvp

# outside CI: the typical detect_ramp_hi at a 10 ps step beside its 0.5 ns
# cap, about 40 minutes on one core
step-check: setup layout rtl
	signoff sim $(CONFIG) detect_ramp_hi --corner tt --samples 0
	python3 benches/step_check.py

# the catchers at tt on the drawn detector: every 6 ns excursion held to a
# read, wherever it falls in the period (the catch_bypass fault's check)
hold-check: setup layout
	signoff sim $(CONFIG) detect_hold --corner tt --samples 0 --out build/hold_check

# wiring that the macro adds to its leaves' nets, each held to its budget
EXTRACTED := build/extracted
budgets: setup layout
	signoff extract signoff/tia_core.toml tia_core
	signoff extract signoff/tia_bias.toml tia_bias
	signoff extract signoff/tia_ref.toml tia_ref
	signoff extract signoff/macro.toml hogback_tia_analog
	python3 model/measure.py added $(EXTRACTED)/hogback_tia_analog.spice --cell hogback_tia_analog --net in --name in --max-ff 10 \
		--leaves $(EXTRACTED)/tia_core.spice:tia_core:in $(EXTRACTED)/tia_core.spice:tia_core:ing
	python3 model/measure.py added $(EXTRACTED)/hogback_tia_analog.spice --cell hogback_tia_analog --net out --name out --max-ff 10 \
		--leaves $(EXTRACTED)/tia_core.spice:tia_core:out
	python3 model/measure.py added $(EXTRACTED)/hogback_tia_analog.spice --cell hogback_tia_analog --net xopen_vbp --name vbp --max-ff 30 \
		--leaves $(EXTRACTED)/tia_core.spice:tia_core:vbp $(EXTRACTED)/tia_bias.spice:tia_bias:vbp
	python3 model/measure.py added $(EXTRACTED)/hogback_tia_analog.spice --cell hogback_tia_analog --net xopen_ref --name ref --max-ff 30 \
		--leaves $(EXTRACTED)/tia_core.spice:tia_core:ref $(EXTRACTED)/tia_ref.spice:tia_ref:ref

pytest: setup
	python3 -m pytest -q tests

# every configuration runs whole and the pending list is printed whatever
# the verdicts; only a FAIL stops CI
signoff: setup layout rtl
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; echo; done; \
	echo "signoff/pending:"; \
	if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no open items)"; fi; \
	exit $$status

# after a signoff run: each bench's time summed over its corners, seeds and
# faults, largest first; a benchmark for the documents, which gates nothing
cpu-table:
	python3 model/cputime.py build/signoff/$(notdir $(basename $(CONFIG)))

# outside CI: every bench once at each crossing corner, written to doc/crossings.md
crossings: setup layout
	python3 benches/crossings.py benches/crossings.toml doc/crossings.md $(BENCHES) -j 3

clean:
	rm -rf build $(VENV)
