SHELL := /bin/bash
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := build/venv
PY := $(VENV)/bin/python
KITS := sky130 sg13g2
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
JOBS ?= 8

.PHONY: all layouts netlists check test signoff layout-checks centroid-check ring-check wide-check bench characterise tables sizing clean

all: layouts

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

layouts: $(VENV)/installed
	for kit in $(KITS); do $(PY) -W ignore -m satin_loom.build --kit $$kit --out build || exit 1; done

# Committed schematic netlists, held to fresh renders by [[rebuilt]]
netlists: layouts
	for kit in $(KITS); do cp build/$$kit/netlist/*.spice netlist/$$kit/ && cp build/$$kit/benches/*.sp benches/$$kit/ || exit 1; done

# The array bench tests run signoff sim, which reads the built layouts
test: layouts
	$(PY) -m pytest -q tests

# A run that ends in anything but PASS or OPEN fails the target
signoff: layouts
	signoff lock
	for kit in $(KITS); do \
	  signoff run signoff/ota_$$kit.toml | tee build/signoff_$$kit.txt; \
	  tail -n 1 build/signoff_$$kit.txt | grep -qE '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# Own layout checks, each also the command of a planted fault: the centroid check over the matched cells
# (pairs, mirrors, capacitor arrays), the ring check over every built cell
centroid-check: layouts
	status=0; for kit in $(KITS); do \
	  $(PY) -m satin_loom.checks centroid --kit $$kit build/$$kit/gds/{pair,mirror,cap}_*.gds || status=1; \
	done; exit $$status

ring-check: layouts
	status=0; for kit in $(KITS); do \
	  $(PY) -m satin_loom.checks ring --kit $$kit build/$$kit/gds/*.gds || status=1; \
	done; exit $$status

# The kit's space rules beside wide metal (M1.e to M5.f) on IHP, with the values of the kit's own deck.
# That deck, which signoff runs, finds none of them; on SKY130 signoff's two decks judge their own.
WIDE_KITS := $(filter sg13g2,$(KITS))

wide-check: layouts
	for kit in $(filter-out $(WIDE_KITS),$(KITS)); do echo "wide  $$kit  not run here, signoff's decks judge its wide-line rules"; done
	status=0; for kit in $(WIDE_KITS); do \
	  $(PY) -m satin_loom.checks wide --kit $$kit build/$$kit/gds/*.gds || status=1; \
	done; exit $$status

layout-checks: centroid-check ring-check wide-check

check: test sizing signoff layout-checks
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

bench: $(VENV)/installed
	@TIMEFORMAT='%R s wall, %U s user'; \
	echo -n "make layouts: "; { time $(MAKE) -s layouts >/dev/null; } 2>&1; \
	for kit in $(KITS); do \
	  echo -n "signoff run ota_$$kit: "; { time signoff run signoff/ota_$$kit.toml >/dev/null; } 2>&1; \
	done

# Input pair gm at the budget current, the mirror, capacitor array, switch, boosted switch and bias line figures,
# every corner, on the extracted netlists, then the capacitor ratio sigma over 40 mismatch samples at tt (not a
# sign-off). signoff's summary line stops at 30 figures, so satin_loom.characterise reads the figures of the
# larger benches from its run logs.
characterise: layouts
	set -o pipefail; { \
	  for kit in $(KITS); do for corner in tt ss_hot ss_cold ff_hot ff_cold; do \
	    for bench in pair mirror; do \
	      out=$$(signoff sim signoff/ota_$$kit.toml $$bench --corner $$corner) || exit 1; \
	      echo "$$out" | grep "^$$bench " | sed "s/^/$$kit /"; \
	    done; \
	    for bench in caparray switch boosted biasline; do \
	      $(PY) -m satin_loom.characterise --kit $$kit --bench $$bench --corner $$corner || exit 1; \
	    done; \
	  done; done; \
	  for kit in $(KITS); do $(PY) -m satin_loom.characterise --kit $$kit --corner tt --samples 40 || exit 1; done; \
	} | tee build/characterise.txt

# SIZING
# Each signoff sim below is one ngspice process at a time, so up to JOBS run side by side. SIM
# takes kit, bench and corner; a failed run prints its output, and exit 255 stops xargs. The
# stack bench probes the devices of a schematic OTA by name, so it runs on schematics.
SIM = log=build/$$0/runs/$$1_$$2.txt; view=; [ $$1 = stack ] && view=--schematic; \
  signoff sim signoff/ota_$$0.toml $$1 --corner $$2 $$view --out build/$$0/runs/$$1_$$2 >$$log 2>&1 || { cat $$log; exit 255; }
# gm/Id tables: the gmid bench at every corner, merged into the committed CSV files.
tables: layouts
	for kit in $(KITS); do mkdir -p build/$$kit/runs; for corner in $(CORNERS); do echo "$$kit gmid $$corner"; done; done \
	  | xargs -P $(JOBS) -n 3 sh -c '$(SIM)'
	for kit in $(KITS); do $(PY) -m satin_loom.sizing.tables merge --kit $$kit build/$$kit/runs || exit 1; done

# Operating points of the bias candidates and of the sized stack at every corner, and the settling
# cross-check at tt and ss_hot, then the budgets, build/<kit>/sizing.json and doc/notes/sizing_<kit>.rst
sizing: layouts
	{ for kit in $(KITS); do \
	    mkdir -p build/$$kit/runs; \
	    for corner in $(CORNERS); do echo "$$kit biasop $$corner"; echo "$$kit stack $$corner"; done; \
	    for corner in tt ss_hot; do echo "$$kit settlecheck $$corner"; done; \
	  done; } | xargs -P $(JOBS) -n 3 sh -c '$(SIM)'
	for kit in $(KITS); do $(PY) -m satin_loom.sizing --kit $$kit --runs build/$$kit/runs || exit 1; done

clean:
	rm -rf build spec
