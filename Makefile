VENV := .venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
CELLS := lna_clamp lna_core
GDS := $(CELLS:%=build/gds/%.gds)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all table pd-budget headroom match layout build pytest signoff test crossings plots clean

all: table

# the post scripts need scipy, which the system python3 lacks
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# sp, noise and tran at the typical corner, on the extracted cells
TABLE_BENCHES := sp noise tran

table: $(VENV)/ready layout
	@mkdir -p build
	@for bench in $(TABLE_BENCHES); do \
	  signoff sim signoff/lna.toml $$bench --corner tt --samples 0 > build/table.$$bench.log 2>&1 \
	    || { cat build/table.$$bench.log; exit 1; }; \
	done
	@for bench in $(TABLE_BENCHES); do \
	  cat build/signoff/lna.sim.$$bench/spec/table.md; \
	done | awk 'NR <= 2 || !/^\| Row|^\|---/'

# power-down current device by device, on the schematic at ff_hot
pd-budget: $(VENV)/ready
	signoff sim signoff/lna.toml pd_budget --corner ff_hot --schematic

# bias voltages and saturation margins on the schematic at the four corners
headroom: $(VENV)/ready
	signoff sim signoff/lna.toml headroom --schematic

# drawn cells
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/gds/$*.log 2>&1 \
	  || { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "$< wrote no $@"; exit 1; }

layout: $(GDS)

build/extracted/%.spice: build/gds/%.gds spice/%.spice
	signoff extract signoff/lna.toml $*

# the match is designed on the extracted cells
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

match: $(VENV)/ready $(EXTRACTED)
	$(PYTHON) -m lna.match --netlists build/extracted --output spice/match.spice

build/match.spice: $(VENV)/ready $(EXTRACTED) spice/lna.spice spice/inductor.spice lna/match.py lna/clamp_fit.py
	$(PYTHON) -m lna.match --netlists build/extracted --output $@

build: layout build/match.spice

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready
	@status=0; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: build pytest signoff

# sp, tran, pd and the core's bias once at the corners beyond the sign-off's, and sp with
# other pads, outside CI
CROSSING_CORNERS := ff_cold ff_low_supply_hot ss_low_rc_hot ff_high_rc_hot sf fs ss_high_supply_cold
PAD_CORNERS := tt_pad_50 tt_pad_200

crossings: $(VENV)/ready layout
	@status=0; for corner in $(CROSSING_CORNERS); do \
	  for bench in sp tran pd; do \
	    signoff sim crossings/lna.toml $$bench --corner $$corner --samples 0 || status=1; \
	  done; \
	  signoff sim crossings/lna_core.toml bias --corner $$corner || status=1; \
	done; \
	for corner in $(PAD_CORNERS); do \
	  signoff sim crossings/lna.toml sp_pad --corner $$corner --samples 0 || status=1; \
	done; \
	exit $$status

# datasheet plots from the runs that signoff left in build/signoff, outside CI
plots: $(VENV)/ready
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m lna.plots

clean:
	rm -rf build
