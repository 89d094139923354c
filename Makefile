# ============================================================================
# Makefile    Build, sizing tables, tests and sign-off of tramp19
# ============================================================================
VENV    := .venv
PYTHON  := $(VENV)/bin/python
BASE_PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIG  := signoff/tramp19.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv gmid full test pytest signoff pending

all: gmid

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
# The benches' posts run from .venv, so every target that simulates needs it.
# The stamp stands for the environment, because bin/python is a link whose
# target's time make would read.
STAMP   := $(VENV)/installed

venv: $(STAMP)

$(STAMP): pyproject.toml
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install --quiet -e ".[test]"
	touch $(STAMP)

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
gmid: venv
	$(PYTHON) -m tramp19.gmid sweep --out build/gmid

# ----------------------------------------------------------------------------
# Main job: full drive at the typical corner
# ----------------------------------------------------------------------------
full: venv
	$(SIGNOFF) sim $(CONFIG) full --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: pytest signoff pending

pytest: venv
	$(PYTHON) -m pytest -q

signoff: venv
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending
