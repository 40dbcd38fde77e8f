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

.PHONY: all venv netlists sweep chains fit lib verify chain-check kit-shift signoff corners test unit effort-test clean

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
netlists: venv
	signoff extract signoff/ci.toml $(full_names)
	mkdir -p build/netlists/extracted
	for cell in $(full_names); do cp build/extracted/$$cell.spice build/netlists/extracted/; done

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
	$(PYTHON) -m cornereffort.verify kit-shift --config $(CONFIG)

# signoff's verdict, then the project's kit median of the same libraries against signoff's
signoff: venv
	signoff run $(CONFIG)
	$(PYTHON) -m cornereffort.verify agree --config $(CONFIG)

# dfxtp_1 at low_vdd with its constraints, and at hot with delays, slews,
# capacitance and effort only
corners:
	$(MAKE) sweep lib verify CELLS=dfxtp_1 CORNER=low_vdd
	$(MAKE) sweep lib verify CELLS=dfxtp_1 CORNER=hot CHECKS=no
	$(MAKE) kit-shift signoff CONFIG=signoff/ci_corners.toml

# ==============================================================================
# Tests
# ==============================================================================
unit: venv
	$(PYTHON) -m pytest -q tests

effort-test: venv
	$(PYTHON) -m pytest -q tests/test_effort_record.py

test: unit
	$(MAKE) sweep
	$(MAKE) lib verify
	$(MAKE) signoff
	$(MAKE) corners

clean:
	rm -rf build
