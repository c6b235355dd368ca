VENV := .venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
LEAVES := lna_clamp lna_core
CELLS := $(LEAVES) lna
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all table pd-budget headroom match layout pictures build pytest signoff test crossings linearity plots views clean

all: table

# the post scripts need scipy, which the system python3 lacks
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# sp, noise and tran at the typical corner, on the extracted macro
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

# drawn cells and their abstracts
# Each layout script ends in Magic's lef write, since the core's point labels come back
# from its GDS as plain text and no longer as ports.
build/gds/%.gds build/lef/%.lef: layout/%.tcl layout/drawing.tcl
	@mkdir -p build/gds build/lef
	@rm -f build/gds/$*.gds build/lef/$*.lef
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/gds/$*.log 2>&1 \
	  || { cat build/gds/$*.log; exit 1; }
	@for view in build/gds/$*.gds build/lef/$*.lef; do \
	  test -s $$view || { cat build/gds/$*.log; echo "$< wrote no $$view"; exit 1; }; \
	done
	@sed -i '1i # written by lef write in layout/$*.tcl (make build/lef/$*.lef)' build/lef/$*.lef

# The macro places both leaves as their GDS holds them.
build/gds/lna.gds build/lef/lna.lef: $(LEAVES:%=build/gds/%.gds)

layout: $(GDS) $(LEF)

# pictures of the drawn cells for the datasheet, outside CI
pictures: $(GDS)
	$(PYTHON_EXE) doc/plots/layout.py $(CELLS)

build/extracted/%.spice: build/gds/%.gds spice/%.spice
	signoff extract signoff/lna.toml $*

# the match is designed on the extracted macro and its leaves
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

match: $(VENV)/ready $(EXTRACTED)
	$(PYTHON) -m lna.match --netlists build/extracted --output spice/match.spice

build/match.spice: $(VENV)/ready $(EXTRACTED) spice/inductor.spice benches/fixture.spice signoff/lna.limits.toml \
  lna/match.py lna/clamp_fit.py lna/netlist.py lna/project.py
	$(PYTHON) -m lna.match --netlists build/extracted --output $@

# the small-signal model, compiled for ngspice
build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

build: layout build/match.spice build/model/lna.osdi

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

# sp, tran, pd, the core's bias, the supply ripple and the gain modes once at the corners
# beyond the sign-off's, and sp with other pads, outside CI
CROSSING_CORNERS := ff_cold ff_low_supply_hot ss_low_rc_hot ff_high_rc_hot sf fs ss_high_supply_cold
PAD_CORNERS := tt_pad_50 tt_pad_200

crossings: $(VENV)/ready layout
	@status=0; for corner in $(CROSSING_CORNERS); do \
	  for bench in sp tran pd; do \
	    signoff sim crossings/lna.toml $$bench --corner $$corner --samples 0 || status=1; \
	  done; \
	  signoff sim crossings/lna_core.toml bias --corner $$corner || status=1; \
	  signoff sim crossings/lna_macro.toml supply --corner $$corner || status=1; \
	  signoff sim crossings/lna_modes.toml modes --corner $$corner --samples 0 || status=1; \
	done; \
	for corner in $(PAD_CORNERS); do \
	  signoff sim crossings/lna.toml sp_pad --corner $$corner --samples 0 || status=1; \
	done; \
	exit $$status

# Touchstone files of the extracted macro's two-port at the four corners in both gain modes, from
# sp and modes runs of their own
views: $(VENV)/ready layout
	signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_hot --samples 0
	signoff sim signoff/lna_modes.toml modes --corner tt,ss_hot,ss_cold,ff_hot --samples 0
	$(PYTHON) -m lna.views

# datasheet plots from the runs that signoff left in build/signoff, outside CI
plots: $(VENV)/ready
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m lna.plots

# iip3, 1 dB compression, blockers at 2.0 and 5.5 GHz and the recovery from a 0 dBm tone at
# the four corners on the extracted macro, and the compression curve in low gain, outside CI
linearity: $(VENV)/ready layout
	@status=0; for bench in iip3 compression blocker overload; do \
	  signoff sim signoff/lna.toml $$bench --corner tt,ss_hot,ss_cold,ff_hot --samples 0 || status=1; \
	done; \
	signoff sim signoff/lna_modes.toml linearity_low --corner tt,ss_hot,ss_cold,ff_hot --samples 0 || status=1; \
	exit $$status

clean:
	rm -rf build
