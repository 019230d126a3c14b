# ---------------------------------------------------------------------------
# Makefile    benches, corners, mismatch and tests of the TIA
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/tia.toml
RANGE   ?= L

BENCHES_L := small_l loop_l noise_l hd3_l startup_l
BENCHES_H := small_h loop_h noise_h startup_h
BENCHES   := $(BENCHES_L) $(BENCHES_H) function
CORNERS   := tt ss_cold ff_hot

ifeq ($(RANGE),L)
TYP_BENCHES := $(BENCHES_L)
else ifeq ($(RANGE),H)
TYP_BENCHES := $(BENCHES_H)
else
$(error RANGE must be L or H, not $(RANGE))
endif

DEPS_STAMP := build/deps.stamp

.PHONY: all deps typ corners mc test signoff record layout post model datasheet clean

all: typ

# ---------------------------------------------------------------------------
# Python packages of the measurements
# ---------------------------------------------------------------------------

deps: $(DEPS_STAMP)

$(DEPS_STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	@touch $@

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

typ: deps
	@set -e; for bench in $(TYP_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt; \
	done

corners: deps
	@set -e; for corner in $(CORNERS); do \
	  for bench in $(BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner; \
	  done; \
	done

mc: deps
	$(SIGNOFF) sim $(CONFIG) offset_l --corner tt

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: deps
	$(PYTHON) -m pytest -q tests
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(SIGNOFF) run $$config; \
	done
	@echo "--- signoff/pending"
	@cat signoff/pending

signoff: deps
	$(SIGNOFF) run $(CONFIG)

record: deps
	$(SIGNOFF) run $(CONFIG)
	$(PYTHON) tools/record_results.py build/signoff/tia/spec/values.csv doc/results.rst

# ---------------------------------------------------------------------------
# Parts not built yet
# ---------------------------------------------------------------------------

layout post model datasheet:
	@echo "make $@: not built yet, see signoff/pending"
	@exit 1

clean:
	rm -rf build
