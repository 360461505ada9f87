# ============================================================================
# Makefile           Brim tables, benches, sign-off and tests
# ============================================================================

PYTHON  ?= python3
CONFIG  ?= signoff/brim.toml
BENCH   ?= function
CORNER  ?= tt

.PHONY: all tables sim signoff test check crossings ramp drift-sweep clean

all: test signoff

# ----------------------------------------------------------------------------
# Sizing tables from the kit's device models
# ----------------------------------------------------------------------------
tables:
	$(PYTHON) tools/tables/make_tables.py build/tables

# ----------------------------------------------------------------------------
# One bench at one corner, while designing
# ----------------------------------------------------------------------------
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Whole sign-off, every bench at every corner
# ----------------------------------------------------------------------------
signoff:
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Unit tests of the measurement and table code
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Unit tests, then every configuration in signoff/ whole
# ----------------------------------------------------------------------------
check: test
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
