# ============================================================================
# Makefile   build, the model, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/dualslope.toml
BUILD   := build
VVP     := $(BUILD)/dualslope_seq.vvp $(BUILD)/seq_x3.vvp
# cores for the long runs outside CI
RUN_JOBS ?= 2

.PHONY: all deps build rtl waffle gmid model conv testmode flow offset-mc crossings test pytest signoff clean

all: deps build model

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
# Tools come with the machine image, so a missing one stops the run. A
# one-wire Icarus design run through d_cosim proves ngspice's XSPICE code
# models and its Icarus bridge. Python packages that the project imports
# are installed when missing.

IMAGE_TOOLS     := ngspice iverilog vvp signoff magic netgen klayout openroad yosys
PYTHON_PACKAGES := numpy pytest gdstk klayout matplotlib

deps:
	@for tool in $(IMAGE_TOOLS); do \
	    command -v $$tool >/dev/null || \
	        { echo "deps: $$tool is not on PATH; it comes with the machine image"; exit 1; }; \
	done
	@[ -f "$${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || \
	    { echo "deps: OpenROAD-flow-scripts is not in FLOW_HOME; it comes with the machine image"; exit 1; }
	@probe=$$(mktemp -d); \
	printf 'module probe(input a, output y);\n  assign y = a;\nendmodule\n' > $$probe/probe.v; \
	printf '%s\n' 'd_cosim probe' 'V1 va 0 PWL(0 0 5n 0 6n 1)' 'A0 [va] [a] tologic' \
	    'A1 [a] [y] probe' 'A2 [y] [vy] toanalog' 'R1 vy 0 1k' \
	    '.model tologic adc_bridge in_low=0.5 in_high=0.5' \
	    '.model toanalog dac_bridge out_low=0 out_high=1' \
	    '.model probe d_cosim simulation="ivlng" sim_args=["probe.vvp"]' \
	    '.control' 'tran 0.1n 10n' 'print v(vy)[length(v(vy)) - 1]' '.endc' '.end' > $$probe/probe.sp; \
	(cd $$probe && iverilog -o probe.vvp probe.v && ngspice -b probe.sp 2>&1) | grep -q '= 1.000000e+00'; \
	found=$$?; rm -rf $$probe; \
	[ $$found -eq 0 ] || { echo "deps: ngspice cannot run Icarus through d_cosim (XSPICE and ivlng)"; exit 1; }
	@$(PYTHON) -c "import numpy, pytest, gdstk, klayout.db, matplotlib" 2>/dev/null || \
	    $(PYTHON) -m pip install --no-cache-dir -q $(PYTHON_PACKAGES)

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: rtl waffle

rtl: $(VVP)

$(BUILD)/dualslope_seq.vvp: rtl/dualslope_seq.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

$(BUILD)/seq_x3.vvp: benches/seq_x3.sv rtl/dualslope_seq.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

waffle: spice/waffle_core.spice

spice/waffle_core.spice: design/waffle.py
	$(PYTHON) design/waffle.py

gmid:
	$(PYTHON) design/gmid.py
	$(PYTHON) design/gmid.py --corner ss --temp -40
	$(PYTHON) design/gmid.py --corner ff --temp 125

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The model at the typical corner, parameters from its block decks, in
# about a minute: its codes at 0.25, 1 and 1.75 uA, DNL and INL, and its
# transfer curve with DNL and INL drawn in build/model/transfer.png
model: build
	signoff sim benches/runs.toml model_only --corner tt --out $(BUILD)/model
	$(PYTHON) doc/plots.py --runs $(BUILD)/model --only transfer --out $(BUILD)/model

# one transistor conversion set at tt, about 15 minutes
conv: build
	signoff sim $(CONFIG) conv --corner tt

testmode: build
	signoff sim $(CONFIG) testmode --corner tt

# the sequencer through the stock OpenROAD flow on two cores, about a
# minute and a half; results in build/flow
flow:
	$(PYTHON) benches/seq_flow.py

# 30 fixed-seed samples of the offset left at charge balance, about an hour
# of CPU, so it stays out of CI
offset-mc: build
	signoff sim $(CONFIG) offset_mc --corner tt --samples 30 -j $(RUN_JOBS) --out $(BUILD)/offset_mc

# Each block's short benches, one conversion set and a zero conversion at
# the crossings of the specification's ranges beyond the locked corners,
# run once and recorded in doc/crossings.rst
CROSSINGS       := slow_hot_1v62,fast_cold_1v62,slow_cold_rc_low,fast_hot_rc_high
CROSSING_BENCHES := bias_op mirror_op ota_ac integrator_step rgc_op rgc_ac rgc_noise startup switches_tran \
                    switches_leak comparator_tran comparator_hold conv zero

crossings: build
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(RUN_JOBS) --out $(BUILD)/crossings

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# The OTA loop, WE's start-up and one transistor conversion at tt, and the
# model's transfer curve, into doc/. About 15 minutes, for the conversion.

.PHONY: plots

plots: build
	signoff sim $(RUN_CONFIG) ota_ac startup conv model_only --corner tt --out $(BUILD)/plots -j 2
	$(PYTHON) doc/plots.py --runs $(BUILD)/plots

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: deps build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the converter first
signoff: build
	@status=0; for config in $(CONFIG) $(filter-out $(CONFIG),$(wildcard signoff/*.toml)); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# The drawn waffle core, its island check against the map, its picture and
# its own sign-off. The GDS stays in build/. The layout is part of build, so
# that every sign-off run finds it.

LAYOUT_GDS := $(BUILD)/gds/waffle_core.gds

.PHONY: layout layout-deps layout-check layout-png signoff-layout

build: layout

layout-deps:
	@$(PYTHON) -c "import gdstk, klayout.db" 2>/dev/null || \
	    $(PYTHON) -m pip install --no-cache-dir -q gdstk klayout

layout: layout-deps $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/waffle_core.py design/waffle.py
	$(PYTHON) layout/waffle_core.py --out $@

layout-check: layout
	$(PYTHON) layout/check_islands.py $(LAYOUT_GDS)

layout-png: layout
	klayout -zz -rd gds=$(LAYOUT_GDS) -rd png=doc/waffle_core.png -r layout/png.py

signoff-layout: layout
	signoff run signoff/waffle_core.toml

# ----------------------------------------------------------------------------
# Transistor runs outside CI
# ----------------------------------------------------------------------------
# Whole conversions at the locked corners, each recorded in doc/runs.rst.
# They cost hours of CPU, so they stay out of make test. benches/runs.toml
# adds their benches and the stretch rows that the transfer table reads.
# Give RUN_JOBS=8 on an idle machine.

RUN_CONFIG  := benches/runs.toml
RUN_CORNERS := tt,slow_cold,fast_hot,fast_hot_1v62
RUN         := signoff sim $(RUN_CONFIG) -j $(RUN_JOBS) --corner $(RUN_CORNERS)

# three currents a conv run, a dozen in all from 0 to the last code
TRANSFER_SETS := 0,0.7u,1.5u 0.1u,0.9u,1.7u 0.3u,1.1u,1.9u 0.5u,1.3u,1.995u

.PHONY: zero testmode-mm range orders conv-100u overrange transfer runs

runs: range orders conv-100u overrange transfer

# zero and testmode_mm also run in CI; these targets rerun them alone
zero: build
	$(RUN) zero --out $(BUILD)/zero

testmode-mm: build
	signoff sim $(RUN_CONFIG) testmode_mm --corner tt --samples 4 -j $(RUN_JOBS) --out $(BUILD)/testmode_mm

range: build
	$(RUN) range --out $(BUILD)/range

orders: build
	$(RUN) orders --out $(BUILD)/orders

conv-100u: build
	$(RUN) conv --at ccell=100n,100u --out $(BUILD)/conv_100u

overrange: build
	$(RUN) overrange --out $(BUILD)/overrange

# conv's own rows miss away from their currents, so signoff sim ends
# non-zero here and is let pass. The table script fails instead on a set or
# corner that left no figures.
transfer: build
	@n=0; for currents in $(TRANSFER_SETS); do \
	    n=$$((n + 1)); set -- $$(echo $$currents | tr , ' '); \
	    echo "$(RUN) conv --at icell1=$$1 --at icell2=$$2 --at icell3=$$3 --out $(BUILD)/transfer/set$$n"; \
	    $(RUN) conv --at icell1=$$1 --at icell2=$$2 --at icell3=$$3 --out $(BUILD)/transfer/set$$n || true; \
	done
	$(PYTHON) benches/transfer.py --config $(RUN_CONFIG) $(BUILD)/transfer/set*
