# ------------------------------------------------------------------------------
# Makefile    netlists, sweep, fit, library, verify, sign-off
# ------------------------------------------------------------------------------
PYTHON  ?= .venv/bin/python
CELLS   ?= dfxtp_1,dfxtp_4,dfrtn_1,sdfxtp_2,dlxtn_1,dlclkp_4
CORNER  ?= nominal
MODE    ?= extracted
JOBS    ?=
CHECKS  ?= yes
FORCE   ?= no
CONFIG  ?= signoff/ci.toml
REPORTS ?= reports
CONTROL  = inv_1
LIBRARY  = sky130_fd_sc_hd

comma   := ,
cell_list = $(subst $(comma), ,$(CELLS)) $(CONTROL)
full_names = $(addprefix $(LIBRARY)__,$(cell_list))
jobs_flag = $(if $(JOBS),--jobs $(JOBS),)
checks_flag = $(if $(filter no,$(CHECKS)),--no-checks,)
force_flag = $(if $(filter yes,$(FORCE)),--force,)

# run from the project root, so a patched copy of the project imports its own package
CORNEREFFORT = $(PYTHON) -m cornereffort.cli

.PHONY: all venv netlists sweep chains fit lib verify chain-check kit-shift signoff corner-sweeps corners test unit effort-test clean

all:
	$(MAKE) sweep
	$(MAKE) lib fit

# ==============================================================================
# Set-up
# ==============================================================================
venv: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# ==============================================================================
# Netlists
# ==============================================================================
# signoff extract writes build/extracted/CELL.spice, the netlist that sign-off
# simulates too; the sweep reads only the copies under build/netlists
# A netlist is extracted once, so that a run beside another never meets one
# being written; make clean extracts them again.
netlists: venv $(addprefix build/netlists/extracted/,$(addsuffix .spice,$(full_names)))

build/netlists/extracted/%.spice:
	signoff extract signoff/ci.toml $*
	mkdir -p $(@D)
	cp build/extracted/$*.spice $@.part
	mv $@.part $@

# ==============================================================================
# Characterisation
# ==============================================================================
sweep: netlists
	$(CORNEREFFORT) sweep --cells $(CELLS) --corner $(CORNER) --netlist $(MODE) \
	    $(jobs_flag) $(checks_flag) $(force_flag)

# the fanout chains alone (build/data/MODE/CORNER/tau.json)
chains: netlists
	$(CORNEREFFORT) sweep --chains --corner $(CORNER) --netlist $(MODE) $(force_flag)

fit: venv
	$(CORNEREFFORT) fit --cells $(CELLS) --corner $(CORNER) \
	    --netlist $(MODE) --report build/effort_$(CORNER).csv

lib: venv
	$(CORNEREFFORT) liberty --corner $(CORNER) --cells $(CELLS),$(CONTROL) --netlist $(MODE) \
	    -o build/lib/ $(checks_flag)
	$(PYTHON) -m cornereffort.liberty merge --corner $(CORNER) --mode $(MODE) --lib-root build/lib

verify: fit
	$(PYTHON) -m cornereffort.verify --corner $(CORNER) --cells $(CELLS) --netlist $(MODE) \
	    --effort build/effort_$(CORNER).json --reports reports --counts reports/runs_$(CORNER).csv

# the sweep's tau against a second simulation of the chains (make verify runs it too)
chain-check: venv
	$(PYTHON) -m cornereffort.chains --corner $(CORNER) --netlist $(MODE)

# the kit-shift check of every corner that CONFIG marks unlike_kit
kit-shift: venv
	$(PYTHON) -m cornereffort.kitshift check --config $(CONFIG) --reports $(REPORTS)

# signoff's verdict, then the project's kit median of the same libraries against
# signoff's. signoff runs without make's job server, so that its fault builds run
# their goals one after another even under make -j (design review C27).
signoff: venv
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run $(CONFIG)
	$(PYTHON) -m cornereffort.kitshift agree --config $(CONFIG)

# The CI sample at low_vdd and hot: dfxtp_1 and dlxtn_1 with their constraints
# at low_vdd, with delays, slews, capacitance and effort only at hot
CORNER_CELLS = dfxtp_1,dlxtn_1

corner-sweeps:
	$(MAKE) sweep lib verify CELLS=$(CORNER_CELLS) CORNER=low_vdd
	$(MAKE) sweep lib verify CELLS=$(CORNER_CELLS) CORNER=hot CHECKS=no

# The CI sample's kit-shift figures go to build/reports, so that they never
# take the place of the six cells' in reports/
corners: corner-sweeps
	$(MAKE) kit-shift signoff CONFIG=signoff/ci_corners.toml REPORTS=build/reports

# ==============================================================================
# Tests
# ==============================================================================
unit: venv netlists
	$(PYTHON) -m pytest -q tests

effort-test: venv
	$(PYTHON) -m pytest -q tests/test_effort_record.py

# The CI sample of low_vdd and hot and its kit-shift check run as one background
# job beside the unit tests, the nominal sweep and signoff's run of the nominal
# library, and its output follows theirs. Every netlist is extracted first. No
# fault build of signoff reads low_vdd or hot, so a fault's copy of the project
# may hold their files half written.
test: venv
	$(MAKE) netlists
	$(MAKE) corner-sweeps kit-shift CONFIG=signoff/ci_corners.toml REPORTS=build/reports \
	    > build/corners.log 2>&1 & corners=$$!; \
	    $(MAKE) unit sweep && $(MAKE) lib verify && $(MAKE) signoff; nominal=$$?; \
	    wait $$corners; cornered=$$?; \
	    echo "== the corners' sweeps and kit-shift check (build/corners.log)"; \
	    cat build/corners.log; \
	    echo "the nominal steps exited $$nominal, the corners' $$cornered"; \
	    [ $$nominal -eq 0 ] && [ $$cornered -eq 0 ]
	$(MAKE) signoff CONFIG=signoff/ci_corners.toml

clean:
	rm -rf build
