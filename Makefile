SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
LNA := signoff/lna.toml
SIGNOFF_CONFIGS ?= $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?=
CORNER ?= tt
LOGS := build/test

TYPICAL_BENCHES := sp noise startup startup_enable idle tran testmode testmode_tone_off

.PHONY: all deps test sim trim crossings linearity layout kit-rules layout-picture plots clean

# The main job: every bench of the whole LNA at the typical corner, then one table.
# The benches simulate the drawn core, so it is drawn first.
all: deps layout
	@status=0; \
	for bench in $(TYPICAL_BENCHES); do \
	  $(SIGNOFF) sim $(LNA) $$bench --corner tt || status=1; \
	done; \
	first=1; \
	for bench in $(TYPICAL_BENCHES); do \
	  table=build/signoff/lna.sim.$$bench/spec/table.md; \
	  [ -f $$table ] || { echo "error: $$bench left no $$table"; status=1; continue; }; \
	  if [ $$first = 1 ]; then cat $$table; first=0; else tail -n +3 $$table; fi; \
	done; \
	exit $$status

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy scipy scikit-rf pytest klayout

# An empty SIGNOFF_CONFIGS on the command line leaves the sign-off runs out, and anywhere else fails.
# The core is drawn from source first, since signoff/lna_core.toml reads its GDS.
test: deps layout kit-rules
	$(PYTHON) -m pytest -rxX
	@if [ -z "$(strip $(SIGNOFF_CONFIGS))" ]; then \
	  if [ "$(origin SIGNOFF_CONFIGS)" = "command line" ]; then \
	    echo "SIGNOFF_CONFIGS is empty, so no configuration was run through signoff"; exit 0; \
	  fi; \
	  echo "error: no configuration to run (SIGNOFF_CONFIGS is empty)"; exit 1; \
	fi; \
	mkdir -p $(LOGS); status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  log=$(LOGS)/$$(basename $$config .toml).log; started=$$SECONDS; \
	  $(SIGNOFF) run $$config 2>&1 | tee $$log || status=1; \
	  echo "== $$config took $$((SECONDS - started)) s"; \
	  verdict=$$(grep '^SIGNOFF ' $$log | tail -n 1); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"* | "SIGNOFF OPEN"*) ;; \
	    *) echo "error: $$config ended without a passing verdict ($${verdict:-none})"; status=1 ;; \
	  esac; \
	done; \
	exit $$status

sim: layout
	@[ -n "$(BENCH)" ] || { echo "error: give the bench, as in make sim BENCH=probe CORNER=tt"; exit 1; }
	$(SIGNOFF) sim $(LNA) $(BENCH) --corner $(CORNER)

# Each block's shortest benches at the crossings of the specification's ranges, outside CI.
CROSSINGS := ss_cold ff_hot_low ss_passives_bcs_cold ss_passives_bcs_hot ff_passives_wcs_cold ff_passives_wcs_hot
CROSSING_BENCHES := sp noise idle standby startup startup_enable tran detector_law testmode testmode_tone_off
CROSSING_JOBS ?= 3
crossings: deps
	@mkdir -p build/crossings; log=build/crossings/crossings.log; : > $$log; status=0; \
	corners=$$(echo $(CROSSINGS) | tr ' ' ','); \
	for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $$corners" | tee -a $$log; \
	  $(SIGNOFF) sim -j $(CROSSING_JOBS) crossings/lna_crossings.toml $$bench --corner $$corners --samples 0 2>&1 | tee -a $$log || status=1; \
	done; \
	grep -E '^row .*(missed|not measured)' $$log || echo "no row missed at the crossings"; \
	echo "log in $$log"; exit $$status

# Two tones at -51, -46 and -41 dBm per tone and the input P1dB, at tt only.
# Each two_tone run reads its level and the one 5 dB above it.
linearity: deps layout
	@mkdir -p build/linearity; log=build/linearity/linearity.log; : > $$log; status=0; \
	$(SIGNOFF) sim -j 2 $(LNA) two_tone --corner tt --samples 0 --at tone_dbm=-51,-46 2>&1 | tee -a $$log || status=1; \
	$(SIGNOFF) sim -j 1 $(LNA) compression --corner tt --samples 0 2>&1 | tee -a $$log || status=1; \
	echo "log in $$log"; exit $$status

trim:
	$(PYTHON) -m lna_measure.make_trim

# lna_core and each of its block cells, drawn alone into build/layout/CELL.gds
layout:
	$(PYTHON) layout/lna_core.py build/layout

# The project's own check of LU.b and the wide-metal spacing on the drawn core
kit-rules: layout
	$(PYTHON) layout/kit_rules.py build/layout/lna_core.gds lna_core

# The committed picture of the drawn core
layout-picture: layout
	$(PYTHON) layout/plot_layout.py build/layout/lna_core.gds doc/lna_core_layout.png

# The datasheet's curves from the last sign-off run, with the detector law run at every corner
plots: deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib
	$(PYTHON) doc/plots.py --simulate-law

clean:
	rm -rf build .pytest_cache lna_measure/__pycache__ lna_model/__pycache__ tests/__pycache__
