PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
BENCHES := sparam tone power trim
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup typical test pytest layout layout-plot rules signoff gmid oppoint mirrors ground-sweep ground-coupling crossings mismatch crossings-report clean touchstone datasheet linearity

all: typical

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

# TYPICAL CHARACTERIZATION
typical: setup layout
	@for bench in $(BENCHES); do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/lna.toml $$bench --corner typ || exit 1; \
	done

# LAYOUT
# KLayout runs the kit's PCells; gdstk places and wires them.
GDS := build/gds/lna_core.gds

layout: setup
	$(VPY) layout/lna_core.py

layout-plot: layout
	$(VPY) layout/plot.py $(GDS) doc/lna_core_layout.png

rules: layout
	$(VPY) layout/check_rules.py $(GDS)

# TESTS AND SIGN-OFF
test: pytest rules signoff

pytest: setup
	$(VPY) -m pytest -q tests

signoff: setup layout
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || exit 1; \
	done

# DESIGN AIDS
gmid: setup
	$(VPY) -m omega_lna.gmid build

oppoint: setup
	$(VPY) -m omega_lna.oppoint --corner typ --code 8

mirrors: setup
	$(VPY) -m omega_lna.oppoint --mirrors --code 8

ground-sweep: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VPY) -m omega_lna.ground_sweep

ground-coupling: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VPY) -m omega_lna.ground_coupling

# DATASHEET
# RUN_DIR is the output folder of one whole `signoff run signoff/lna.toml`.
RUN_DIR ?= build/signoff/lna
LINEARITY_DIR ?= build/linearity
TOUCHSTONE_DIR := build/touchstone
LOCKED_CORNERS := typ,slow_hot,slow_cold,fast_cold
ALL_CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

touchstone: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/lna.toml sparam --corner $(LOCKED_CORNERS) \
	  --at code=$(ALL_CODES) -j 2 --out $(TOUCHSTONE_DIR)/runs
	$(VPY) -m omega_lna.touchstone $(TOUCHSTONE_DIR)/runs $(TOUCHSTONE_DIR)

# The same run rewrites doc/release_record.csv and the README's results table. SKIP=linearity
# leaves out the linearity figure where LINEARITY_DIR holds no records.
datasheet: setup
	$(VPY) -m omega_lna.datasheet --run $(RUN_DIR) --linearity $(LINEARITY_DIR) --readme README.md \
	  $(addprefix --skip ,$(SKIP))

# LINEARITY
# Two-tone IIP3 on transistors at the four corners beside the model's, outside CI.
# LINEARITY_FLAGS=--transistor-only leaves the model out.
linearity: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VPY) -m omega_lna.linearity --step-check $(LINEARITY_FLAGS) \
	  --command "make linearity $(LINEARITY_FLAGS)"

# CROSSINGS AND MISMATCH
# Run once outside CI on the extracted core. Each target writes doc/crossings.rst from every
# finished job.
# STOP_AT (ISO time, UTC) holds back a job whose last run would start after it. Finished jobs
# are not run again, so remove build/crossings for a fresh set.
# The two targets may run at once, four ngspice runs each; make crossings-report writes the
# document again from every finished job.
STOP_AT ?=

crossings: setup
	test -f $(GDS) || $(MAKE) layout
	$(VPY) -m omega_lna.crossings crossings --stop-at "$(STOP_AT)"

mismatch: setup
	test -f $(GDS) || $(MAKE) layout
	$(VPY) -m omega_lna.crossings mismatch --stop-at "$(STOP_AT)"

crossings-report: setup
	$(VPY) -m omega_lna.crossings report

clean:
	rm -rf build
