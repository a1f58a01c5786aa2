# =============================================================================
# Makefile  Builds and tests of the isolation channel
# =============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON   ?= python3
STDCELL   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_SPICE = $(STDCELL)/spice/sg13g2_stdcell.spice
KIT_CELLS = $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

# -----------------------------------------------------------------------------
# Whole project
# -----------------------------------------------------------------------------

.PHONY: all test clean scripts-test

all: logic layout

test: unit-test scripts-test logic-test logic-model logic-reset
	@echo "all test groups passed"

clean:
	rm -rf build/logic build/stimulus build/layout build/flow build/model_tests

# -----------------------------------------------------------------------------
# Channel at typical
# -----------------------------------------------------------------------------

# errors, tpd and pwd of the 127-bit PRBS at 100 Mb/s, schematic at typical
prbs: logic
	signoff sim signoff/channel.toml prbs --corner typical --at bitrate=1e8 \
	    | grep -Eo '(errors|tpd_ns|pwd_ns)=[^,]*'

# block benches that no row reads, outside CI (benches/blocks.toml);
# one signoff sim a bench runs its corners in parallel
BLOCK_BENCHES = transmitter_block celement_block receiver_front logic_gates
CORNERS      ?= typical,slow_hot,slow_cold,fast_cold

blocks: logic
	@mkdir -p build/blocks
	@for bench in $(BLOCK_BENCHES); do \
	    log=build/blocks/$$bench.log; \
	    signoff sim benches/blocks.toml $$bench --corner $(CORNERS) > $$log 2>&1 || { cat $$log; exit 1; }; \
	    grep "^$$bench " $$log; \
	done

# comparator input noise at the four corners, a .noise estimate that no row
# reads, outside CI; the runs stay in build/noise
noise:
	@mkdir -p build
	@signoff sim signoff/channel.toml comparator_noise --corner $(CORNERS) --out build/noise \
	    > build/noise.log 2>&1 || { cat build/noise.log; exit 1; }
	@grep "^comparator_noise " build/noise.log

# each block's shortest bench where process, passives and supply cross, and
# the prbs deck with the two sides' supplies crossed, outside CI
# (benches/crossings.toml); the logs stay in build/crossings
CROSS_BENCHES             = transmitter_block receiver_front comparator celement_block logic_gates
CROSS_CORNERS             = slow_cold,fast_hot_low,mos_slow_passives_fast,mos_fast_passives_slow
CROSS_CORNERS_logic_gates = slow_cold,fast_hot_low
CROSS_JOBS               ?= 8

# the logic has no passives, so it crosses only process and supply
cross_corners = $(or $(CROSS_CORNERS_$(1)),$(CROSS_CORNERS))

crossings: $(addprefix crossing-,$(CROSS_BENCHES)) crossing-prbs

crossing-%: logic
	@mkdir -p build/crossings
	@signoff sim benches/crossings.toml $* -j $(CROSS_JOBS) --samples 0 --corner $(call cross_corners,$*) \
	    --out build/crossings/$* > build/crossings/$*.log 2>&1 || { cat build/crossings/$*.log; exit 1; }
	@grep "^$* " build/crossings/$*.log

crossing-prbs: logic
	@mkdir -p build/crossings
	@for levels in "3.6 2.7" "2.7 3.6"; do \
	    set -- $$levels; run=prbs_tx_$$1_rx_$$2; \
	    signoff sim benches/crossings.toml prbs -j $(CROSS_JOBS) --corner slow_cold,fast_cold --at bitrate=1e8 \
	        --at vdd_tx_level=$$1 --at vdd_rx_level=$$2 --out build/crossings/$$run \
	        > build/crossings/$$run.log 2>&1 || { cat build/crossings/$$run.log; exit 1; }; \
	    grep "^prbs " build/crossings/$$run.log; \
	done

# prbs, the four powerup runs, clock_stop and pulses at typical in both logic
# views on the same netlists, outside CI (benches/views.toml); each
# transistor-level deck is the event-driven one with the other view included
VIEW_BENCHES       = prbs powerup clock_stop pulses
VIEW_AT_prbs       = --at bitrate=1e8
VIEW_AT_powerup    = --at ramp_side=0,1 --at data_level=0,1
VIEW_AT_pulses     = --at data_phase=3,7

views: $(addprefix view-,$(VIEW_BENCHES))

view-%: logic layout
	@mkdir -p build/views
	@sed 's#circuits/logic_events.spice#circuits/logic_cells.spice#' benches/$*.sp > build/views/$*.sp
	@signoff sim benches/views.toml $* $*_cells -j $(CROSS_JOBS) --corner typical $(VIEW_AT_$*) --out build/views/$* \
	    > build/views/$*.log 2>&1 || { cat build/views/$*.log; exit 1; }
	@grep -E "^$*(_cells)? " build/views/$*.log

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

# LAYOUT_PYTHON must import klayout.db and the kit's PCell library
LAYOUT_PYTHON ?= python3

LAYOUT_CORES = receiver_core receiver_core_quad

layout: $(foreach core,$(LAYOUT_CORES),build/layout/$(core).gds)

build/layout/%.gds: layout/%.py $(wildcard layout/*.py)
	@mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/$*.py $@

# doc/plots/receiver_core_layout.png and receiver_core_quad_layout.png are
# committed; remade by hand after a change
layout-plot: layout
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/receiver_core.gds doc/plots/receiver_core_layout.png 800
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/receiver_core_quad.gds doc/plots/receiver_core_quad_layout.png 1600

# -----------------------------------------------------------------------------
# Measurements and generated stimulus
# -----------------------------------------------------------------------------

unit-test: stimulus-check
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

scripts-test:
	$(PYTHON) scripts/test_cpu_seconds.py

# benches/stimulus.inc is generated and committed; this fails when it is stale
stimulus-check:
	mkdir -p build/stimulus
	$(PYTHON) scripts/make_stimulus.py build/stimulus/stimulus.inc
	cmp benches/stimulus.inc build/stimulus/stimulus.inc

stimulus:
	$(PYTHON) scripts/make_stimulus.py benches/stimulus.inc

.PHONY: all test clean prbs blocks noise crossings views layout layout-plot unit-test scripts-test stimulus-check stimulus

# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

LOGIC_BUILD = build/logic
LOGIC_TOPS  = tx_refresh tx_control rx_watchdog
LOGIC_TESTS = alias pulses interval watchdog
LOGIC_VIEWS = rtl gate wrapper

SOURCES_tx_refresh  = logic/tx_control.sv logic/tx_refresh.sv
SOURCES_tx_control  = logic/tx_control.sv
SOURCES_rx_watchdog = logic/rx_watchdog.sv

PORTS_tx_refresh  = clock reset_n data line_p line_n
PORTS_tx_control  = clock reset_n data select_p select_n captured
PORTS_rx_watchdog = clock reset_n monitor_p monitor_n force_high

RTL     = logic/tx_control.sv logic/tx_refresh.sv logic/rx_watchdog.sv
GATES   = $(LOGIC_BUILD)/tx_refresh.v $(LOGIC_BUILD)/rx_watchdog.v
WRAPPER = logic/channel_logic.sv $(LOGIC_BUILD)/tx_control.v $(LOGIC_BUILD)/rx_watchdog.v
QUAD_WRAPPER = logic/quad_logic.sv $(LOGIC_BUILD)/tx_control.v $(LOGIC_BUILD)/rx_watchdog.v

IVERILOG = iverilog -g2012 -Wno-timescale -I logic/tests
VVP      = vvp -n -N

.PHONY: logic logic-test logic-reset
.SECONDARY: $(addprefix $(LOGIC_BUILD)/,$(addsuffix .json,$(LOGIC_TOPS)))

# transistor-level netlists of every block, and the event-driven views of
# both sides' sequential logic that the channel decks (one lane and four
# lanes) load into d_cosim
logic: $(addprefix $(LOGIC_BUILD)/,$(addsuffix .v,$(LOGIC_TOPS)) $(addsuffix .spice,$(LOGIC_TOPS))) \
       $(LOGIC_BUILD)/channel_logic.vvp $(LOGIC_BUILD)/quad_logic.vvp

.SECONDEXPANSION:
$(LOGIC_BUILD)/%.v $(LOGIC_BUILD)/%.json: $$(SOURCES_$$*) logic/synth.tcl
	mkdir -p $(LOGIC_BUILD)
	TOP=$* SOURCES="$(SOURCES_$*)" OUT=$(LOGIC_BUILD) yosys -q -l $(LOGIC_BUILD)/$*.yosys.log -c logic/synth.tcl

$(LOGIC_BUILD)/%.spice: $(LOGIC_BUILD)/%.json scripts/yosys_to_spice.py
	$(PYTHON) scripts/yosys_to_spice.py $< $* $(KIT_SPICE) $@ --ports "$(PORTS_$*)"

$(LOGIC_BUILD)/channel_logic.vvp: $(WRAPPER)
	$(IVERILOG) -s channel_logic -o $@ $(WRAPPER) $(KIT_CELLS) 2> $@.log || (cat $@.log; false)

$(LOGIC_BUILD)/quad_logic.vvp: $(QUAD_WRAPPER)
	$(IVERILOG) -s quad_logic -o $@ $(QUAD_WRAPPER) $(KIT_CELLS) 2> $@.log || (cat $@.log; false)

# rtl runs the SystemVerilog, gate the synthesised netlists, wrapper the
# channel decks' event-driven view with the line cells; all on the kit's cell models
$(LOGIC_BUILD)/test_%.rtl.vvp: logic/tests/test_%.sv logic/tests/harness.svh $(RTL)
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -o $@ $< $(RTL) $(KIT_CELLS) 2> $@.log || (cat $@.log; false)

$(LOGIC_BUILD)/test_%.gate.vvp: logic/tests/test_%.sv logic/tests/harness.svh $(GATES)
	$(IVERILOG) -DGATE -o $@ $< $(GATES) $(KIT_CELLS) 2> $@.log || (cat $@.log; false)

$(LOGIC_BUILD)/test_%.wrapper.vvp: logic/tests/test_%.sv logic/tests/harness.svh $(WRAPPER)
	$(IVERILOG) -DWRAPPER -o $@ $< $(WRAPPER) $(KIT_CELLS) 2> $@.log || (cat $@.log; false)

logic-test: $(foreach test,$(LOGIC_TESTS),$(foreach view,$(LOGIC_VIEWS),$(LOGIC_BUILD)/test_$(test).$(view).vvp))
	@status=0; for test in $(LOGIC_TESTS); do for view in $(LOGIC_VIEWS); do \
	    echo "== $$test ($$view)"; \
	    $(VVP) $(LOGIC_BUILD)/test_$$test.$$view.vvp || status=1; \
	done; done; exit $$status

logic-reset: $(foreach view,$(LOGIC_VIEWS),$(LOGIC_BUILD)/test_reset.$(view).vvp)
	@status=0; for view in $(LOGIC_VIEWS); do \
	    echo "== reset ($$view)"; \
	    $(VVP) $(LOGIC_BUILD)/test_reset.$$view.vvp || status=1; \
	done; exit $$status

# -----------------------------------------------------------------------------
# Datasheet plots and tables
# -----------------------------------------------------------------------------

# doc/plots/datasheet_*.png are committed; remade by hand from a finished
# sign-off run. GROUND_RUN can name a 'signoff sim' of ground_ramp whose
# bits.dat holds v(vss_tx), where RUN was made before the deck wrote it.
RUN        ?= build/signoff/channel
GROUND_RUN ?= $(RUN)

datasheet-plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	    { echo "datasheet-plots needs matplotlib: $(PYTHON) -m pip install matplotlib" >&2; exit 1; }
	$(PYTHON) scripts/plot_datasheet.py $(RUN) doc/plots --ground-run $(GROUND_RUN)

.PHONY: datasheet-plots

# doc/plots/datasheet_quad_*.png, the same way from a finished sign-off run of
# signoff/quad.toml.
QUAD_RUN ?= build/signoff/quad

quad-plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	    { echo "quad-plots needs matplotlib: $(PYTHON) -m pip install matplotlib" >&2; exit 1; }
	$(PYTHON) scripts/plot_quad.py $(QUAD_RUN) doc/plots

.PHONY: quad-plots

# doc/datasheet_tables.rst is committed; remade by hand like the plots.
# RUN_LABEL names RUN in the tables (for example "the CI run of commit
# abc1234"), and NOISE_RUN is a 'signoff sim' of comparator_noise at the
# four corners (make noise).
RUN_LABEL ?=
NOISE_RUN ?= build/noise

datasheet-tables:
	@test -n "$(RUN_LABEL)" || { echo "datasheet-tables needs RUN_LABEL, the name of RUN in the tables" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_tables.py $(RUN) doc/datasheet_tables.rst --label "$(RUN_LABEL)" --noise-run $(NOISE_RUN)

.PHONY: datasheet-tables

# -----------------------------------------------------------------------------
# Logic flows
# -----------------------------------------------------------------------------

FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

.PHONY: flow-tx flow-rx

# the stock OpenROAD flow of each block, its slacks at slow and fast and its
# violations; everything it writes stays in build/flow
flow-tx:
	flow/run.sh tx_refresh

flow-rx:
	flow/run.sh rx_watchdog

# -----------------------------------------------------------------------------
# Logic bench around the model
# -----------------------------------------------------------------------------

MODEL_TEST_BUILD = build/model_tests
MODEL_TESTS      = channel pulses quad
MODEL_SOURCES    = model/channel_model.sv model/channel_model_quad.sv $(RTL)

.PHONY: logic-model logic-bench

$(MODEL_TEST_BUILD)/test_%.vvp: model/tests/test_%.sv model/tests/rig.svh $(MODEL_SOURCES)
	mkdir -p $(MODEL_TEST_BUILD)
	$(IVERILOG) -I model/tests -s test_$* -o $@ $< $(MODEL_SOURCES) $(KIT_CELLS) 2> $@.log || (cat $@.log; false)

# tx_refresh and rx_watchdog inside the channel model at its defaults, one
# lane and four lanes on one tap, the testbenches side by side on one core each
logic-model: $(foreach test,$(MODEL_TESTS),$(MODEL_TEST_BUILD)/test_$(test).vvp)
	@pids=""; for test in $(MODEL_TESTS); do \
	    $(VVP) $(MODEL_TEST_BUILD)/test_$$test.vvp > $(MODEL_TEST_BUILD)/test_$$test.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for test in $(MODEL_TESTS); do \
	    echo "== $$test (model)"; \
	    cat $(MODEL_TEST_BUILD)/test_$$test.log; \
	done; exit $$status

# signoff's logic_bench runs the logic's own tests, then the logic around the
# model, and fails only when a testbench does not reach its failures line. A
# failed count exits 0, because signoff reads a non-zero exit as a run
# without figures, and a planted fault would then not be caught.
LOGIC_BENCH_RUNS = $(words $(foreach test,$(LOGIC_TESTS),$(LOGIC_VIEWS)) $(MODEL_TESTS))

logic-bench:
	@mkdir -p $(MODEL_TEST_BUILD)
	@{ $(MAKE) -s logic-test; $(MAKE) -s logic-model; } > $(MODEL_TEST_BUILD)/logic_bench.log 2>&1; \
	cat $(MODEL_TEST_BUILD)/logic_bench.log; \
	runs=$$(grep -c '^failures = [0-9][0-9]*$$' $(MODEL_TEST_BUILD)/logic_bench.log); \
	if [ "$$runs" -ne $(LOGIC_BENCH_RUNS) ]; then \
	    echo "logic-bench: $$runs of $(LOGIC_BENCH_RUNS) testbenches reached their failures line" >&2; \
	    exit 1; \
	fi

# -----------------------------------------------------------------------------
# Four-lane cases outside CI
# -----------------------------------------------------------------------------

# The 20 V/us 10 V triangle with PRBS on every lane, each side's power-up with
# every lane static, and the aggressor case (lane 0 static while three lanes
# toggle: its kick, wrong spans and trip points), at every corner; the logs
# stay in build/quad. They simulate the schematic of the four-lane core until
# build/layout/receiver_core_quad.gds exists, and the log says which.
QUAD_VIEW    = $(if $(wildcard build/layout/receiver_core_quad.gds),,--schematic)
QUAD_JOBS   ?= 3
QUAD_EXTRA   = ground_ramp_quad powerup_quad aggressor_quad aggressor_trip_quad
QUAD_AT_ground_ramp_quad    = --at bitrate=1e8 --at ground_slew=20
QUAD_AT_powerup_quad        = --at ramp_side=0,1 --at data_level=0,1
QUAD_AT_aggressor_quad      = --at data_level=0,1
QUAD_AT_aggressor_trip_quad = --at aggressors=0,1

quad-extra: $(addprefix quad-,$(QUAD_EXTRA))

quad-%: logic
	@mkdir -p build/quad
	@signoff sim signoff/quad.toml $* -j $(QUAD_JOBS) --corner $(CORNERS) $(QUAD_AT_$*) $(QUAD_VIEW) \
	    --out build/quad/$* > build/quad/$*.log 2>&1 || { cat build/quad/$*.log; exit 1; }
	@grep -E "^($*|Not a sign-off)" build/quad/$*.log

.PHONY: quad-extra
