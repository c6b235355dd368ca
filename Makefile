PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all table pd-budget match build pytest signoff test clean

all: table

# sp, noise and tran at the typical corner on the schematic
TABLE_BENCHES := sp noise tran

table:
	@for bench in $(TABLE_BENCHES); do \
	  signoff sim signoff/lna.toml $$bench --corner tt --schematic --samples 0 > /dev/null || exit 1; \
	done
	@for bench in $(TABLE_BENCHES); do \
	  cat build/signoff/lna.sim.$$bench/spec/table.md; \
	done | awk 'NR <= 2 || !/^\| Row|^\|---/'

# power-down current device by device, on the schematic at ff_hot
pd-budget:
	signoff sim signoff/lna.toml pd_budget --corner ff_hot --schematic

match:
	$(PYTHON) -m lna.match --output spice/match.spice

build/match.spice: spice/lna_clamp.spice spice/lna_core.spice spice/lna.spice spice/inductor.spice lna/match.py lna/clamp_fit.py
	@mkdir -p build
	$(PYTHON) -m lna.match --output $@

build: build/match.spice

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: build pytest signoff

clean:
	rm -rf build
