# Lawdiv: sign-off, tests and the longer sweeps
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
# signoff starts runs in the order of the rows, and the test-mode decks come after the range
# searches and the 30 sensitivity seeds; the edge searches share their priority, and the
# independent runs (seeds, vce, quiet, quadrature) sit below them. With a slot for every run,
# about 70 ngspice runs shared the 8 cores and each took about 1.7 times its CPU time alone, so 16
# slots, with the searches' and the model bench's own workers beside them.
CHAIN_JOBS ?= 16
export PYTHONPATH := $(CURDIR)/src

.PHONY: deps test signoff layout extract figures tables flow logic-figure sensitivity range-full range-twice range-settle3 range-settle6 crossed clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q

# every configuration in signoff/
# The drawn core's run (about a minute) goes beside the chain's, and its log is printed after.
signoff: deps extract
	$(SIGNOFF) lock
	$(SIGNOFF) run signoff/core.toml -j 2 > build/core_signoff.log 2>&1 & drawn=$$!; \
	$(SIGNOFF) run signoff/lawdiv.toml -j $(CHAIN_JOBS); chain=$$?; \
	wait $$drawn; core=$$?; \
	cat build/core_signoff.log; \
	test $$core -eq 0 -a $$chain -eq 0

# core layout from the kit's devices; the GDS is built here and never committed
layout: deps
	$(PYTHON) layout/core.py

# Magic's extraction of the core, then the copy whose npn13G2 take the selfheat switch
extract: layout
	$(SIGNOFF) extract layout/extract.toml core
	$(PYTHON) -m lawdiv.extracted build/extracted/core.spice build/extracted/core_selfheat.spice

figures: layout
	$(PYTHON) doc/figures/plot_core_layout.py

# sensitivity against frequency at every corner: the model bench with the model's curve and
# transistor points beside it, the four corners side by side (about 60 CPU minutes each)
sensitivity: extract
	pids=""; for corner in tt slow_cold fast_hot slow_hot; do \
		LAWDIV_SENSITIVITY=1 $(SIGNOFF) sim signoff/lawdiv.toml model --corner $$corner -j 1 \
			--out build/sensitivity/$$corner > build/sensitivity_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	tail -n 3 build/sensitivity_*.log; exit $$status
	$(PYTHON) doc/figures/plot_sensitivity.py build/sensitivity

# self-test logic through the stock OpenROAD flow, from an empty build/flow
flow:
	rm -rf build/flow
	flow/run.sh build/flow

logic-figure: flow
	$(PYTHON) doc/figures/plot_logic_layout.py build/flow/results/ihp-sg13g2/selftest/base/6_final.gds

# npn13G2 gm and fT tables, committed with their generator
tables: deps
	$(PYTHON) -m lawdiv.tables

# range edges at every corner by the probes alone, without the expected edges that the
# sign-off's search brackets first (about 75 CPU minutes for the first three corners)
range-full: extract
	for corner in tt slow_cold fast_hot slow_hot; do \
		LAWDIV_RANGE_FULL=1 $(SIGNOFF) sim signoff/lawdiv.toml range --corner $$corner -j 1 --out build/range_full/$$corner || exit 1; \
	done

# range bench at tt with two settling times (start-up must not depend on record length);
# make -j2 range-twice runs both at once
range-twice: range-settle3 range-settle6

range-settle3: extract
	$(SIGNOFF) sim signoff/lawdiv.toml range --corner tt -j 1 --out build/range_settle3

range-settle6: extract
	LAWDIV_SETTLE=6e-9 $(SIGNOFF) sim signoff/lawdiv.toml range --corner tt -j 1 --out build/range_settle6

# block benches at the crossed corners of benches/crossed.toml, outside CI
CROSSED_BENCHES = startup core mux_block div2_block c2mos_block

crossed: extract
	for bench in $(CROSSED_BENCHES); do \
		$(SIGNOFF) sim benches/crossed.toml $$bench -j 2 --out build/crossed/$$bench || exit 1; \
	done

clean:
	rm -rf build
