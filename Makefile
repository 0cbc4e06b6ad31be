# ============================================================================
# Makefile                 isocharge-dq benches, tests and plots
# ============================================================================

CORNER  ?= tt
SEED    ?= 3
CONFIG  := signoff/isocharge_dq.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

# Command benches call python3, so the project's environment goes first.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup lane driver channel delay delay_supply slicer strobe model logic sweep train drift \
        test unit signoff pending plots clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

# The environment is the project's own, because a system Python may refuse
# pip outside a virtual environment.
$(VENV)/ready: requirements.txt
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT has no ihp-sg13g2"; exit 1; }
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(VENV)/ready

# ----------------------------------------------------------------------------
# Benches at one corner
# ----------------------------------------------------------------------------

lane driver channel delay delay_supply slicer strobe model logic: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ----------------------------------------------------------------------------
# Longer runs, results recorded in the design notes
# ----------------------------------------------------------------------------

SWEEP_OUT := build/sweep/$(CORNER)

sweep: setup
	signoff sim benches/sweep.toml sweep --corner $(CORNER) -j 2 --out $(SWEEP_OUT)
	$(PYTHON) doc/figures/plot_sweep.py $(SWEEP_OUT)/spec/sweep/$(CORNER)/sweep.csv \
		--output doc/figures/sweep_$(CORNER).png \
		--run "sweep bench at $(CORNER), schematic cells, commit $$(git rev-parse --short HEAD)"

train: setup
	$(PYTHON) benches/model.py --train --seed $(SEED)

drift: setup
	$(PYTHON) benches/model.py --drift

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: setup unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, and the open items are printed even when
# one of them fails, so that a red run still shows its list.
signoff:
	@status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || status=$$?; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

plots: setup
	$(PYTHON) doc/figures/plot_channel_loss.py
	$(PYTHON) doc/figures/plot_eye.py tt
	$(PYTHON) doc/figures/plot_eye.py ss

clean:
	rm -rf build
