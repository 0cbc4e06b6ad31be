# ============================================================================
# Makefile                 isocharge-dq benches, tests and plots
# ============================================================================

CORNER  ?= tt
CONFIG  := signoff/isocharge_dq.toml
PYTHON  ?= python3

.PHONY: setup lane driver channel test unit signoff pending plots clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

setup:
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT has no ihp-sg13g2"; exit 1; }
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# ----------------------------------------------------------------------------
# Benches at one corner
# ----------------------------------------------------------------------------

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

driver: setup
	signoff sim $(CONFIG) driver --corner $(CORNER)

channel: setup
	signoff sim $(CONFIG) channel --corner $(CORNER)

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

plots:
	$(PYTHON) doc/figures/plot_channel_loss.py
	$(PYTHON) doc/figures/plot_eye.py

clean:
	rm -rf build
