# ============================================================================
# Makefile    Build, sizing tables, tests and sign-off of tramp19
# ============================================================================
PYTHON  ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/tramp19.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid full test pytest signoff pending

all: gmid

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
gmid:
	$(PYTHON) -m tramp19.gmid sweep --out build/gmid

# ----------------------------------------------------------------------------
# Main job: full drive at the typical corner
# ----------------------------------------------------------------------------
full:
	$(SIGNOFF) sim $(CONFIG) full --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending
