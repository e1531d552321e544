SHELL := /bin/bash
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := build/venv
PY := $(VENV)/bin/python
KITS := sky130 sg13g2

.PHONY: all layouts netlists check test signoff bench characterise clean

all: layouts

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

layouts: $(VENV)/installed
	for kit in $(KITS); do $(PY) -W ignore -m satin_loom.build --kit $$kit --out build || exit 1; done

# Committed schematic netlists, held to fresh renders by [[rebuilt]]
netlists: layouts
	for kit in $(KITS); do cp build/$$kit/netlist/*.spice netlist/$$kit/; done

test: $(VENV)/installed
	$(PY) -m pytest -q tests

# A run that ends in anything but PASS or OPEN fails the target
signoff: layouts
	signoff lock
	for kit in $(KITS); do \
	  signoff run signoff/ota_$$kit.toml | tee build/signoff_$$kit.txt; \
	  tail -n 1 build/signoff_$$kit.txt | grep -qE '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

bench: $(VENV)/installed
	@TIMEFORMAT='%R s wall, %U s user'; \
	echo -n "make layouts: "; { time $(MAKE) -s layouts >/dev/null; } 2>&1; \
	for kit in $(KITS); do \
	  echo -n "signoff run ota_$$kit: "; { time signoff run signoff/ota_$$kit.toml >/dev/null; } 2>&1; \
	done

# Input pair gm at the budget current, every corner, on the extracted netlist (not a sign-off)
characterise: layouts
	set -o pipefail; for kit in $(KITS); do for corner in tt ss_hot ss_cold ff_hot ff_cold; do \
	  out=$$(signoff sim signoff/ota_$$kit.toml pair --corner $$corner) || exit 1; \
	  echo "$$out" | grep '^pair' | sed "s/^/$$kit /"; \
	done; done | tee build/characterise.txt

clean:
	rm -rf build spec
