# ============================================================================
# Makefile           Brim tables, benches, sign-off and tests
# ============================================================================

PYTHON  ?= python3
CONFIG  ?= signoff/brim.toml
BENCH   ?= function
CORNER  ?= tt

.PHONY: all tables layout sim signoff test check crossings ramp drift-sweep clean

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

# ----------------------------------------------------------------------------
# Records outside sign-off
# ----------------------------------------------------------------------------
# Each writes a table under doc/ from its own runs under build/records/.

DESIGN     = benches/design.toml
CROSSINGS  = fast_hot_low slow_cold_high fast_passive_slow slow_passive_fast
BLOCKS     = s11 startup sub_dc stability function
RAMPS      = tt slow_cold fast_hot fast_hot_low slow_cold_high
LIMITS     = signoff/brim.limits.toml signoff/brim.toml $(DESIGN)
JOBS      ?= 4

# One signoff sim per bench and corner, JOBS at a time, then one table
define record
	rm -rf build/records/$(1) && mkdir -p build/records/$(1)
	for corner in $(3); do for bench in $(2); do echo $$bench $$corner; done; done \
	  | xargs -P $(JOBS) -L 1 sh -c 'signoff sim $(DESIGN) $$0 --corner $$1 $(4) \
	    --out build/records/$(1)/$$0-$$1 > build/records/$(1)/$$0-$$1.log 2>&1 \
	    || { cat build/records/$(1)/$$0-$$1.log; exit 255; }'
	awk 'FNR > 1 || NR == 1' build/records/$(1)/*/spec/values.csv \
	  > build/records/$(1)/values.csv
	$(PYTHON) tools/results_table.py build/records/$(1)/values.csv $(LIMITS) \
	  --corners $(shell echo $(3) | tr ' ' ',') > doc/$(1).md
endef

crossings:
	$(call record,crossings,$(BLOCKS),$(CROSSINGS),)

ramp:
	$(call record,ramp,startup_fast,$(RAMPS),)

drift-sweep:
	$(call record,drift_sweep,drift_sweep,tt slow_cold fast_hot,--samples 12)

clean:
	rm -rf build
