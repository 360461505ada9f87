# ============================================================================
# Makefile           Brim tables, benches, sign-off and tests
# ============================================================================

PYTHON  ?= python3
CONFIG  ?= signoff/brim.toml
BENCH   ?= function
CORNER  ?= tt

.PHONY: all tables layout sim signoff test check clean

all: test signoff

# ----------------------------------------------------------------------------
# Sizing tables from the kit's device models
# ----------------------------------------------------------------------------
tables:
	$(PYTHON) tools/tables/make_tables.py build/tables

# ----------------------------------------------------------------------------
# Drawn core from the kit's PCells
# ----------------------------------------------------------------------------
# The PCells load only in the kit's own KLayout Python, so the devices are
# exported there first and placed by the gdstk script.
PYTHON_EXE ?= python3
KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/python:$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/python/pycell4klayout-api/source/python

layout: build/gds/brim_core.gds

build/gds/brim_core.gds: layout/brim_core.py layout/export_devices.py
	PYTHONPATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/export_devices.py build/gds/devices
	$(PYTHON) layout/brim_core.py build/gds/devices $@

doc/brim_core_layout.png: build/gds/brim_core.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@

# ----------------------------------------------------------------------------
# One bench at one corner, while designing
# ----------------------------------------------------------------------------
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Whole sign-off, every bench at every corner
# ----------------------------------------------------------------------------
signoff: layout
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Unit tests of the measurement and table code
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Unit tests, then every configuration in signoff/ whole
# ----------------------------------------------------------------------------
check: test layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
