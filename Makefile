# Lawdiv: sign-off, tests and the longer sweeps
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
export PYTHONPATH := $(CURDIR)/src

.PHONY: deps test signoff layout extract figures tables range-twice range-settle3 range-settle6 crossed clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q

# every configuration in signoff/, the drawn core first
signoff: deps extract
	$(SIGNOFF) lock
	$(SIGNOFF) run signoff/core.toml -j $(JOBS)
	$(SIGNOFF) run signoff/lawdiv.toml -j $(JOBS)

# core layout from the kit's devices; the GDS is built here and never committed
layout: deps
	$(PYTHON) layout/core.py

# Magic's extraction of the core, then the copy whose npn13G2 take the selfheat switch
extract: layout
	$(SIGNOFF) extract layout/extract.toml core
	$(PYTHON) -m lawdiv.extracted build/extracted/core.spice build/extracted/core_selfheat.spice

figures: layout
	$(PYTHON) doc/figures/plot_core_layout.py

# npn13G2 gm and fT tables, committed with their generator
tables: deps
	$(PYTHON) -m lawdiv.tables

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
