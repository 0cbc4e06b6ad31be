# ============================================================================
# Makefile                 isocharge-dq benches, tests and plots
# ============================================================================

CORNER  ?= tt
CONFIG  := signoff/isocharge_dq.toml
PYTHON  ?= python3

.PHONY: lane driver channel test unit signoff pending plots clean

# ----------------------------------------------------------------------------
# Benches at one corner
# ----------------------------------------------------------------------------

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

driver:
	signoff sim $(CONFIG) driver --corner $(CORNER)

channel:
	signoff sim $(CONFIG) channel --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

plots:
	$(PYTHON) doc/figures/plot_channel_loss.py
	$(PYTHON) doc/figures/plot_eye.py

clean:
	rm -rf build
