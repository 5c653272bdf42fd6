PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
BENCHES := sparam tone power trim wake off mode
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup typical test pytest layout layout-plot rules signoff gmid oppoint mirrors ground-sweep ground-coupling crossings mismatch crossings-report clean touchstone datasheet linearity power-down power-down-codes power-down-hot power-down-cold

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
# leaves out the linearity figure where LINEARITY_DIR holds no records. SKIP=wake leaves out
# the power-down figure and corner table, which read each corner's wake_wave.txt.
# SKIP=reduced_gain leaves out the reduced-gain plot and corner table.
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

# POWER-DOWN CASES
# Outside CI, on the extracted core: the wake bench at the codes that CI leaves out, at fast
# devices, 85 C and 1.32 V, and after 5 us off from power-up. omega_lna/power_down.py then
# writes doc/power_down.rst from the runs.
# make -j3 power-down runs the three at once, eight ngspice runs in all.
POWER_DOWN_DIR := build/power_down
POWER_DOWN_SIM := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim verify/lna_power_down.toml wake off

power-down: power-down-codes power-down-hot power-down-cold
	$(VPY) -m omega_lna.power_down --runs $(POWER_DOWN_DIR)

power-down-codes: setup
	test -f $(GDS) || $(MAKE) layout
	$(POWER_DOWN_SIM) --corner $(LOCKED_CORNERS) --at code=2,6,15 --at cold=0 -j 6 --out $(POWER_DOWN_DIR)/codes

power-down-hot: setup
	test -f $(GDS) || $(MAKE) layout
	$(POWER_DOWN_SIM) --corner fast_hot_high --at code=8 --at cold=0 -j 1 --out $(POWER_DOWN_DIR)/fast_hot_high

power-down-cold: setup
	test -f $(GDS) || $(MAKE) layout
	$(POWER_DOWN_SIM) --corner slow_cold --at code=8 --at cold=1 -j 1 --out $(POWER_DOWN_DIR)/cold

clean:
	rm -rf build
