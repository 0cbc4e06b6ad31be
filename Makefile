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

.DEFAULT_GOAL := help

.PHONY: help setup lane driver channel delay delay_supply spine slicer strobe srx_block ladder div4 model logic \
        sweep crossed train drift \
        test unit signoff pending plots clean

# ----------------------------------------------------------------------------
# Help
# ----------------------------------------------------------------------------

help:
	@echo "make lane [CORNER=tt]    transistor lane at one corner, about 25 min on 2 cores"
	@echo "make test                unit tests, signoff run on every configuration, open items"
	@echo "make setup               Python environment in $(VENV)"
	@echo "make driver ... logic    one bench at CORNER (driver channel delay delay_supply"
	@echo "                         spine slicer strobe srx_block ladder div4 model logic)"
	@echo "make sweep               recycling sweep at CORNER"
	@echo "make crossed             block benches at the four crossed corners"
	@echo "make train [SEED=3]      training on the model at typical"
	@echo "make drift               drift run on the model at typical"
	@echo "make plots               figures in doc/figures from the newest runs"
	@echo "make pending             open items"

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

# The environment is the project's own, because a system Python may refuse
# pip outside a virtual environment.
$(VENV)/ready: requirements.txt
	@for tool in signoff ngspice iverilog verilator yosys c++ perl; do \
		command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT has no ihp-sg13g2"; exit 1; }
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(VENV)/ready

# ----------------------------------------------------------------------------
# Benches at one corner
# ----------------------------------------------------------------------------

driver channel delay delay_supply spine slicer strobe srx_block ladder div4 model logic: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ----------------------------------------------------------------------------
# Transistor lane
# ----------------------------------------------------------------------------

LANE_OUT := build/lane/$(CORNER)
LANE_LOG := $(LANE_OUT)/spec/lane/$(CORNER)/command.log

# signoff prints a command bench's output only after the bench has ended, so
# the bench's log is followed while it runs. signoff goes to the background
# with a trap that stops it, because a background job ignores Ctrl-C.
lane: setup
	@rm -rf $(LANE_OUT) $(LANE_OUT).txt; mkdir -p $(dir $(LANE_OUT))
	@echo "signoff sim $(CONFIG) lane --corner $(CORNER) --out $(LANE_OUT)"
	@echo "Lane at $(CORNER), about 25 minutes on 2 cores. Progress from $(LANE_LOG):"
	@source="commit $$(git rev-parse --short HEAD 2>/dev/null)" || source="no commit"; \
	git diff --quiet HEAD -- 2>/dev/null || source="working tree on $$source"; \
	begin=$$(date +%s); \
	signoff sim $(CONFIG) lane --corner $(CORNER) --out $(LANE_OUT) >$(LANE_OUT).txt 2>&1 & \
	sim=$$!; \
	trap 'kill $$sim 2>/dev/null' INT TERM HUP; \
	tail -F -n +1 --pid=$$sim $(LANE_LOG) 2>/dev/null | while IFS= read -r line; do \
		case $$line in "lane: "*) \
			elapsed=$$(( $$(date +%s) - begin )); \
			printf '%3d:%02d  %s\n' $$((elapsed / 60)) $$((elapsed % 60)) "$${line#lane: }";; \
		esac; \
	done; \
	wait $$sim; status=$$?; \
	elapsed=$$(( $$(date +%s) - begin )); \
	echo; cat $(LANE_OUT).txt; \
	if grep -q '^lane summary: ' $(LANE_LOG) 2>/dev/null; then \
		echo "$$source" >$(LANE_OUT)/source.txt; \
		echo; echo "Lane summary, $$source"; \
		sed -n 's/^lane summary: /  /p' $(LANE_LOG); \
		echo "  make lane        $$((elapsed / 60)) min $$((elapsed % 60)) s, two ngspice processes at a time"; \
		echo "  results          $(LANE_OUT)/spec/lane/$(CORNER)"; \
		echo "signoff sim judged every row above at $(CORNER) alone. A row that the specification sets"; \
		echo "at another corner or at every corner is met only by signoff run at those corners."; \
	else \
		echo; echo "The lane bench ended without its summary. The end of $(LANE_LOG):"; \
		tail -n 20 $(LANE_LOG) 2>/dev/null; \
	fi; \
	exit $$status

# ----------------------------------------------------------------------------
# Longer runs, results recorded in the design notes
# ----------------------------------------------------------------------------

SWEEP_OUT := build/sweep/$(CORNER)

sweep: setup
	signoff sim benches/sweep.toml sweep --corner $(CORNER) -j 2 --out $(SWEEP_OUT)
	$(PYTHON) doc/figures/plot_sweep.py $(SWEEP_OUT)/spec/sweep/$(CORNER)/sweep.csv \
		--output doc/figures/sweep_$(CORNER).png \
		--run "sweep bench at $(CORNER), schematic cells, commit $$(git rev-parse --short HEAD)"

# Crossed corners (slow and cold, fast and hot at 1.14 V, passives against
# the process), every block bench once, outside the sign-off run.
CROSSED_OUT     := build/crossed
CROSSED_BENCHES ?= channel ser4_recpulse strongarm slicer srx_block strobe strobe_reg \
                   delay_line delay delay_supply spine ladder div4 deser4 driver

crossed: setup
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner ss_cold,ff_hot,ss_rbcs,ff_rwcs \
		-j 2 --out $(CROSSED_OUT)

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

# The model and lane benches take the logic and the model from this one build
# while its digest matches their sources, so their six runs build nothing.
HARNESS := build/harness/obj_model_harness/model_harness

$(HARNESS): $(wildcard rtl/*.sv model/*.sv) isocharge/model_flow.py | $(VENV)/ready
	$(PYTHON) benches/model.py --harness build/harness --jobs 4

# Every configuration is run whole, and the open items are printed even when
# one of them fails, so that a red run still shows its list.
signoff: $(HARNESS)
	@status=0; \
	export ISOCHARGE_MODEL_HARNESS=$(abspath $(HARNESS)); \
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
