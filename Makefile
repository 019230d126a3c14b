# ---------------------------------------------------------------------------
# Makefile    benches, corners, mismatch and tests of the TIA
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/tia.toml
RANGE   ?= L

BENCHES_L := small_l loop_l noise_l hd3_l startup_l
BENCHES_H := small_h loop_h noise_h startup_h
BENCHES   := $(BENCHES_L) $(BENCHES_H) function offset_l
CORNERS   := tt ss_cold ss_hot ff_hot ff_cold
# supply ends of the range that no locked corner holds
CROSSINGS := ss_hot:1.9 ss_cold:1.9 ff_hot:1.7 ff_cold:1.7

ifeq ($(RANGE),L)
TYP_BENCHES := $(BENCHES_L)
else ifeq ($(RANGE),H)
TYP_BENCHES := $(BENCHES_H)
else
$(error RANGE must be L or H, not $(RANGE))
endif

DEPS_STAMP := build/deps.stamp

.PHONY: all deps typ corners crossings mc test signoff record layout post model datasheet clean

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

# one run folder a crossing, recorded with the whole run by make record
crossings: deps
	@set -e; for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; vdd=$${crossing##*:}; \
	  $(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $$corner --at vdd=$$vdd \
	    --out build/crossings/$$corner-$$vdd; \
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

# crossings are read from their last make crossings
record: deps
	$(SIGNOFF) run $(CONFIG)
	$(PYTHON) tools/record_results.py doc/results.rst build/signoff/tia/spec/values.csv \
	  --crossings $(foreach crossing,$(CROSSINGS),build/crossings/$(subst :,-,$(crossing))/spec/values.csv)

# ---------------------------------------------------------------------------
# Parts not built yet
# ---------------------------------------------------------------------------

layout post model datasheet:
	@echo "make $@: not built yet, see signoff/pending"
	@exit 1

clean:
	rm -rf build
