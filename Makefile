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
full: venv extracted
	$(SIGNOFF) sim $(CONFIG) full --corner tt

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
# Magic keeps a device a finger, so the models configuration runs on the
# schematic's devices with Magic's parasitics merged onto them.
DRAWN := tramp19_output_stage tramp19_driver

.PHONY: gds extracted pictures

gds: venv
	$(PYTHON) layout/tramp19_output_stage.py build/gds
	$(PYTHON) layout/tramp19_driver.py build/gds

# Magic's rc netlist of the output stage is read twice: layout/rc_network.py
# writes it with distributed gate fingers and tied bodies for the output
# stage's configuration, and the merge step reduces it onto groups of fingers
# for the models configuration. The driver is merged from its C-only netlist.
RC_NETLIST := build/extracted/tramp19_output_stage_rc.spice

extracted: gds
	$(SIGNOFF) extract -D rcnet= signoff/tramp19_output_stage.toml tramp19_output_stage
	mv build/extracted/tramp19_output_stage.spice $(RC_NETLIST)
	$(PYTHON) layout/rc_network.py $(RC_NETLIST) build/rc/tramp19_output_stage.spice
	$(PYTHON) layout/merge_extracted.py tramp19_output_stage --extracted $(RC_NETLIST) --groups 2
	$(SIGNOFF) extract -D merged= signoff/tramp19_driver.toml tramp19_driver
	$(PYTHON) layout/merge_extracted.py tramp19_driver

# The schematic configuration simulates the drawn cells' schematics with
# their wire estimates, which LVS would refuse inside the schematics.
.PHONY: estimated

estimated: venv
	@for cell in $(DRAWN); do \
		$(PYTHON) layout/wire_estimates.py $$cell || exit 1; \
	done

pictures: gds
	@for cell in $(DRAWN); do \
		$$PYTHON_EXE layout/render.py build/gds/$$cell.gds doc/$$cell.png || exit 1; \
	done

# ----------------------------------------------------------------------------
# Logic in co-simulation
# ----------------------------------------------------------------------------
# The burst bench runs tramp19_ctrl in ngspice's d_cosim, which loads the
# compiled wrapper.
COSIM     := build/cosim/tramp19_ctrl_cosim.vvp
COSIM_SRC := benches/tramp19_ctrl_cosim.sv rtl/tramp19_ctrl.sv

.PHONY: cosim

cosim: $(COSIM)

$(COSIM): $(COSIM_SRC)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s tramp19_ctrl_cosim $(COSIM_SRC)

# ----------------------------------------------------------------------------
# Touchstone files outside CI
# ----------------------------------------------------------------------------
# The corners are the [[corner]] entries of the limits file. Two simulations
# run at a time, so the job shares the machine with other work.
TOUCHSTONE_RUNS := build/signoff/tramp19.sim.sparam
TOUCHSTONE_OUT  := build/touchstone

.PHONY: touchstone

touchstone: venv extracted
	corners=$$($(PYTHON) -m tramp19.touchstone --corners) && \
		$(SIGNOFF) sim $(CONFIG) sparam --corner $$corners -j 2 --out $(TOUCHSTONE_RUNS)
	$(PYTHON) -m tramp19.touchstone --runs $(TOUCHSTONE_RUNS)/spec/sparam --out $(TOUCHSTONE_OUT)

# ----------------------------------------------------------------------------
# Long records outside CI
# ----------------------------------------------------------------------------
# Model tables at the five corners and the transistor check points at tt.
# A failed run does not stop the target: python -m tramp19.records writes
# it into the records as a failure and then exits non-zero.
RECORDS        := build/records
RECORDS_CONFIG := records/tramp19_records.toml

.PHONY: records

records: venv extracted touchstone
	-corners=$$($(PYTHON) -m tramp19.touchstone --corners) && \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corners -j 5 --out $(RECORDS)/model
	-corners=$$($(PYTHON) -m tramp19.touchstone --corners) && \
		$(SIGNOFF) sim $(CONFIG) steps --corner $$corners -j 5 --out $(RECORDS)/steps
	-$(SIGNOFF) sim $(RECORDS_CONFIG) checkpoints --corner tt --out $(RECORDS)/checkpoints
	-$(SIGNOFF) sim $(RECORDS_CONFIG) two_tone --corner tt --out $(RECORDS)/two_tone
	$(PYTHON) -m tramp19.records --command "make records"

# One burst under the control logic at tt, for the datasheet's envelope
# curve. It is its own record set, stamped apart from make records.
.PHONY: burst-record

burst-record: venv extracted cosim
	rm -rf $(RECORDS)/burst
	$(SIGNOFF) sim $(CONFIG) burst --corner tt --out $(RECORDS)/burst
	$(PYTHON) -m tramp19.burst_record

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# The values come from the last whole sign-off runs of $(CONFIG) and of the
# schematic configuration, which make signoff leaves in build/signoff, and the
# curves from doc/records.
SIGNOFF_VALUES   := build/signoff/tramp19/spec/values.csv
SCHEMATIC_VALUES := build/signoff/tramp19_schematic/spec/values.csv

.PHONY: datasheet

datasheet: venv
	@for values in $(SIGNOFF_VALUES) $(SCHEMATIC_VALUES); do \
		test -f $$values || { echo "error: $$values not found, run make signoff first" >&2; exit 1; }; \
	done
	$(PYTHON) -m tramp19.datasheet --values $(SIGNOFF_VALUES) --schematic-values $(SCHEMATIC_VALUES)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: pytest signoff pending

pytest: venv
	$(PYTHON) -m pytest -q

# The configurations run side by side. The models configuration ends on its
# faults, one single-threaded bench each, and the drawn cells' runs fill the
# cores that leaves idle. Each run's output is printed whole when it ends.
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-run-%,$(CONFIGS))

.PHONY: $(SIGNOFF_RUNS)

signoff: venv extracted estimated cosim
	@$(MAKE) --no-print-directory -j $(words $(CONFIGS)) --output-sync=target $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-run-%:
	@echo "== signoff run signoff/$*.toml"
	@$(SIGNOFF) run signoff/$*.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Short rc window outside CI
# ----------------------------------------------------------------------------
# The rc rows' short full-drive deck against the 51 ns deck on Magic's rc
# netlist. signoff sim also exits 1 on a missed row, so its status is left
# to the comparison, which fails on any figure that a run did not print.
RC_WINDOW_CONFIG  := rc_window/tramp19_rc_window.toml
RC_WINDOW_RUNS    := build/rc_window
RC_WINDOW_CORNERS := ff_3v6_hot_high,ss_3v0_hot

.PHONY: rc-window

rc-window: venv extracted
	rm -rf $(RC_WINDOW_RUNS)
	mkdir -p $(RC_WINDOW_RUNS)
	-@for bench in full_long full_short; do \
		echo "== signoff sim $(RC_WINDOW_CONFIG) $$bench --corner $(RC_WINDOW_CORNERS) -j 2"; \
		/usr/bin/time -f "$$bench: %U s user, %S s system, both corners" -o $(RC_WINDOW_RUNS)/$$bench.cpu \
			$(SIGNOFF) sim $(RC_WINDOW_CONFIG) $$bench --corner $(RC_WINDOW_CORNERS) -j 2 \
			--out $(RC_WINDOW_RUNS)/$$bench; \
	done
	@cat $(RC_WINDOW_RUNS)/full_long.cpu $(RC_WINDOW_RUNS)/full_short.cpu
	$(PYTHON) rc_window/compare.py $(RC_WINDOW_RUNS)/full_long/spec/full_long \
		$(RC_WINDOW_RUNS)/full_short/spec/full_short

# ----------------------------------------------------------------------------
# Crossings outside CI
# ----------------------------------------------------------------------------
# signoff sim exits 1 on a missed row as well as on a failed run, so each
# status is kept beside its output and the report tells the two apart. Its
# stdin is closed so that it can't eat the plan that the loop reads.
CROSSINGS_CONFIG := crossings/tramp19_crossings.toml
CROSSINGS_RUNS   := build/crossings

.PHONY: crossings

crossings: venv
	rm -rf $(CROSSINGS_RUNS)
	mkdir -p $(CROSSINGS_RUNS)
	$(PYTHON) crossings/report.py plan $(CROSSINGS_CONFIG) > $(CROSSINGS_RUNS)/plan
	@while read corner bench; do \
		echo "== signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0"; \
		mkdir -p $(CROSSINGS_RUNS)/$$corner; \
		$(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 \
			< /dev/null > $(CROSSINGS_RUNS)/$$corner/$$bench.log 2>&1; \
		echo $$? > $(CROSSINGS_RUNS)/$$corner/$$bench.status; \
	done < $(CROSSINGS_RUNS)/plan
	$(PYTHON) crossings/report.py write $(CROSSINGS_CONFIG) $(CROSSINGS_RUNS) doc/crossings.rst \
		--history crossings/history.rst

# ----------------------------------------------------------------------------
# Control logic flow outside CI
# ----------------------------------------------------------------------------
# The flow bench's own command, which runs the stock flow afresh in
# build/flow and prints the figures that its rows judge.
.PHONY: flow

flow: venv
	$(PYTHON) -m tramp19.flow
