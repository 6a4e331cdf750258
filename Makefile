# Lawdiv: sign-off, tests and the longer sweeps
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
export PYTHONPATH := $(CURDIR)/src

.PHONY: deps test signoff tables range-twice range-settle3 range-settle6 clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q

signoff: deps
	$(SIGNOFF) lock
	$(SIGNOFF) run signoff/lawdiv.toml -j $(JOBS)

# npn13G2 gm and fT tables, committed with their generator
tables: deps
	$(PYTHON) -m lawdiv.tables

# range bench at tt with two settling times (start-up must not depend on record length);
# make -j2 range-twice runs both at once
range-twice: range-settle3 range-settle6

range-settle3:
	$(SIGNOFF) sim signoff/lawdiv.toml range --corner tt -j 1 --out build/range_settle3

range-settle6:
	LAWDIV_SETTLE=6e-9 $(SIGNOFF) sim signoff/lawdiv.toml range --corner tt -j 1 --out build/range_settle6

clean:
	rm -rf build
