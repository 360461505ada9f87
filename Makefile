# ============================================================================
# Makefile           Brim tables, benches, sign-off and tests
# ============================================================================

PYTHON  ?= python3
CONFIG  ?= signoff/brim.toml
BENCH   ?= function
CORNER  ?= tt

.PHONY: all tables sim signoff test check clean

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

clean:
	rm -rf build
