# The two set-up commands of the README. Each installs what it needs, then runs.
PYTHON ?= python3
JOBS ?=
OUT ?= out
CORNER ?= typ

.PHONY: install study test bench keeper

install:
	@command -v ngspice >/dev/null || { echo "ngspice not on PATH"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test,dask]'

study: install
	$(PYTHON) -m wunoise.cli study --out $(OUT) --corner $(CORNER) $(if $(JOBS),--jobs $(JOBS))

test: install
	$(PYTHON) -m pytest -q -rs

bench: install
	$(PYTHON) -m wunoise.cli bench --out $(OUT)

# Issue 7: the keeper sweep of the six cells, then the ring oscillators at every keeper point.
keeper: install
	$(PYTHON) -m wunoise.cli keeper-sweep --out $(OUT) --corner $(CORNER) $(if $(JOBS),--jobs $(JOBS))
	$(PYTHON) -m wunoise.cli ro --out $(OUT) --corner $(CORNER) $(if $(JOBS),--jobs $(JOBS))
