PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
BENCHES := sparam tone power trim
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup typical test pytest layout layout-plot rules signoff gmid oppoint ground-sweep crossings clean

all: typical

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

# TYPICAL CHARACTERIZATION
typical: setup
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

ground-sweep: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VPY) -m omega_lna.ground_sweep

clean:
	rm -rf build
