# ---------------------------------------------------------------------------
# Makefile    benches, corners, mismatch and tests of the TIA
# ---------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF    ?= signoff
CONFIG     := signoff/tia.toml
RANGE      ?= L
# -j N for signoff sim, to share the machine
JOBS       ?=

BENCHES_L := small_l loop_l noise_l hd3_l startup_l startup_open_l dac_l noise_l_fs cal_nom_l
BENCHES_H := small_h loop_h noise_h startup_h startup_open_h dac_h noise_h_fs cal_nom_h
BENCHES   := $(BENCHES_L) $(BENCHES_H) function offset_l cmp cmp_drift
CORNERS   := tt ss_cold ss_hot ff_hot ff_cold
MC_BENCHES := offset_l small_h loop_h cal_l cal_h
# supply ends of the range that no locked corner holds
CROSSINGS := ss_hot:1.9 ss_cold:1.9 ff_hot:1.7 ff_cold:1.7
# slow and cold at mid supply, where the inputs open at DC once latched
OPEN_CROSSINGS := ss_cold:1.8
OPEN_BENCHES   := startup_open_l startup_open_h
# passives against transistors, corners of benches/crossings.toml
PASSIVE_CROSSINGS := ss_lowrc_cold ff_highrc_hot

ifeq ($(RANGE),L)
TYP_BENCHES := $(BENCHES_L)
else ifeq ($(RANGE),H)
TYP_BENCHES := $(BENCHES_H)
else
$(error RANGE must be L or H, not $(RANGE))
endif

DEPS_STAMP := build/deps.stamp
LEAVES     := tia_bias tia_core tia_feedback
LEAF_GDS   := $(LEAVES:%=build/layout/%.gds)
TOP_GDS    := build/layout/tia.gds
TOP_LEF    := build/layout/tia.lef
GDS        := $(LEAF_GDS) $(TOP_GDS)
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# configurations of the drawn blocks and of the whole drawn top
DRAWN      := tia_bias tia_feedback tia_layout
MODEL_OSDI := build/model/tia.osdi
WIRES      := build/wires/top_wires.spice

.PHONY: all deps typ corners crossings post mc test check-model check-trim signoff record layout wires model datasheet clean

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

# Benches at one corner into build/SWEEP/RUN: $(1) sweep, $(2) run name,
# $(3) corner, $(4) further signoff sim options, $(5) configuration, $(6)
# benches. A missed row is listed and not fatal, because signoff sim also
# judges the tt-only power row at every corner. A run that crashes or leaves a row unmeasured fails the sweep.
define sweep_run
  log=build/$(1)/$(2).log; mkdir -p build/$(1); \
  $(SIGNOFF) sim $(5) $(6) --corner $(3) $(4) $(JOBS) --out build/$(1)/$(2) \
    > $$log 2>&1; code=$$?; \
  [ $$code -le 1 ] || { echo "$(1): $(2) exited with $$code"; status=1; }; \
  grep -h "not measured" $$log && status=1; \
  grep -h "^row .*, missed" $$log;
endef

# one call, so the range's benches share the cores
typ: deps $(GDS)
	$(SIGNOFF) sim $(CONFIG) $(TYP_BENCHES) --corner tt $(JOBS)

# schematic of the core at every corner
corners: deps
	@status=0; for corner in $(CORNERS); do \
	  $(call sweep_run,corners,$$corner,$$corner,--schematic,$(CONFIG),$(BENCHES)) \
	done; exit $$status

# extracted core at every corner, and the core's own CMFB row
post: deps $(GDS)
	@status=0; for corner in $(CORNERS); do \
	  $(call sweep_run,post,$$corner,$$corner,,$(CONFIG),$(BENCHES)) \
	done; \
	$(SIGNOFF) sim signoff/tia_core.toml core_loop $(JOBS) --out build/post/core || status=1; \
	exit $$status

# supply ends of the range, the open-input start-up at ss_cold and 1.8 V,
# then passives against transistors, on the extracted TIA, recorded by
# make record
crossings: deps $(GDS)
	@status=0; for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; vdd=$${crossing##*:}; \
	  $(call sweep_run,crossings,$$corner-$$vdd,$$corner,--at vdd=$$vdd,$(CONFIG),$(BENCHES)) \
	done; \
	for crossing in $(OPEN_CROSSINGS); do \
	  corner=$${crossing%%:*}; vdd=$${crossing##*:}; \
	  $(call sweep_run,crossings,$$corner-$$vdd,$$corner,--at vdd=$$vdd,$(CONFIG),$(OPEN_BENCHES)) \
	done; \
	for corner in $(PASSIVE_CROSSINGS); do \
	  $(call sweep_run,crossings,$$corner,$$corner,,benches/crossings.toml,$(BENCHES)) \
	done; exit $$status

# Verilog-A model, compiled for use in other decks, then fitted and
# compared with the transistors at tt
model: deps $(GDS) $(MODEL_OSDI)
	$(SIGNOFF) sim $(CONFIG) model --corner tt

$(MODEL_OSDI): model/tia.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# offset, common mode, supply current, bw_h and pm_diff_h over the same 30
# seeds at every corner, summarised into doc/mismatch.csv
mc: deps $(GDS)
	@mkdir -p build/mc; status=0; for corner in $(CORNERS); do \
	  $(SIGNOFF) sim benches/mc.toml $(MC_BENCHES) --corner $$corner $(JOBS) --out build/mc/$$corner \
	    > build/mc/$$corner.log 2>&1; code=$$?; \
	  [ $$code -le 1 ] || { echo "mc: $$corner exited with $$code"; status=1; }; \
	  grep -h "not measured" build/mc/$$corner.log && status=1; \
	  grep -h "^row .*, missed" build/mc/$$corner.log; \
	done; \
	$(PYTHON) tools/mismatch.py doc/mismatch.csv $(foreach corner,$(CORNERS),$(corner)=build/mc/$(corner)) \
	  || status=1; exit $$status

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: deps $(GDS) $(TOP_LEF)
	$(PYTHON) -m pytest -q tests
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(SIGNOFF) run $$config; \
	done
	@mkdir -p build/datasheet && cp doc/layout.png doc/layout_tia.png build/datasheet/
	$(PYTHON) tools/datasheet.py --out build/datasheet
	@echo "--- signoff/pending"
	@cat signoff/pending

# Own tests of two planted faults in tia.toml: a row's bench at tt alone,
# which fails on a missed row and prints signoff's line of it
check-model: deps $(GDS)
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out build/check/model

check-trim: deps $(GDS)
	$(SIGNOFF) sim $(CONFIG) cal_l --corner tt --samples 2 -j 2 --out build/check/trim

signoff: deps $(GDS)
	$(SIGNOFF) run $(CONFIG)

# crossings and the schematic corners are read from their last sweeps
record: deps $(GDS) $(TOP_LEF)
	$(SIGNOFF) run $(CONFIG)
	@set -e; for config in $(DRAWN); do $(SIGNOFF) run signoff/$$config.toml; done
	$(PYTHON) tools/record_results.py doc/results.rst build/signoff/tia/spec/values.csv \
	  --drawn $(foreach config,$(DRAWN),$(config)=build/signoff/$(config)/spec/values.csv) \
	  --crossings $(foreach crossing,$(CROSSINGS) $(OPEN_CROSSINGS),build/crossings/$(subst :,-,$(crossing))/spec/values.csv) \
	    $(foreach corner,$(PASSIVE_CROSSINGS),build/crossings/$(corner)/spec/values.csv) \
	  --schematic $(foreach corner,$(CORNERS),build/corners/$(corner)/spec/values.csv) \
	  --mc doc/mismatch.csv

# ---------------------------------------------------------------------------
# Drawn cells, with the Python that has the klayout module
# ---------------------------------------------------------------------------

layout: $(GDS) $(TOP_LEF)
	@set -e; for config in $(LEAVES) tia_layout; do \
	  $(SIGNOFF) run signoff/$$config.toml --only drc,lvs; \
	done

build/layout/%.gds: layout/%.py layout/draw.py
	$(PYTHON_EXE) $< $@

$(TOP_GDS): layout/tia.py layout/draw.py $(LEAF_GDS)
	$(PYTHON_EXE) layout/tia.py $@

# abstract of the top, written by Magic from the GDS
$(TOP_LEF): $(TOP_GDS)
	cd $(@D) && printf 'gds read tia.gds\nload tia\nlef write tia.lef -hide\nquit -noprompt\n' | \
	  magic -dnull -noconsole -rcfile $(MAGICRC) > lef.log 2>&1
	@test -s $@ || { echo "no LEF in $@, see $(@D)/lef.log"; exit 1; }

# Top's wire capacitance for the benches that open the top level, from the
# current layout. tia_layout.toml requires the committed copy to equal it.
# The drawn top cannot be extracted against the top schematic until the trim
# DAC and comparator are drawn, so make test does not build it now.
wires: $(WIRES)
	cp $(WIRES) benches/top_wires.spice

$(WIRES): $(GDS)
	@mkdir -p $(@D)
	$(SIGNOFF) extract signoff/tia_layout.toml tia
	$(SIGNOFF) extract signoff/tia.toml $(LEAVES)
	$(PYTHON) tools/top_wires.py $@

# ---------------------------------------------------------------------------
# Datasheet from one whole run of each configuration
# ---------------------------------------------------------------------------

# A FAIL verdict (exit 1) still leaves a whole run, whose misses the
# datasheet lists. Any other failure stops the target.
datasheet: deps $(GDS) $(TOP_LEF)
	@set -e; for config in tia tia_core $(DRAWN); do \
	  $(SIGNOFF) run signoff/$$config.toml $(JOBS) || [ $$? -eq 1 ]; \
	done
	$(PYTHON) tools/datasheet.py

clean:
	rm -rf build
