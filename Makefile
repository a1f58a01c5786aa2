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

all: logic

test: unit-test scripts-test logic-test logic-reset
	@echo "all test groups passed"

clean:
	rm -rf build/logic build/stimulus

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

.PHONY: all test clean prbs blocks unit-test scripts-test stimulus-check stimulus

# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

LOGIC_BUILD = build/logic
LOGIC_TOPS  = tx_refresh rx_watchdog
LOGIC_TESTS = alias pulses interval watchdog

PORTS_tx_refresh  = clock reset_n data line_p line_n
PORTS_rx_watchdog = clock reset_n monitor_p monitor_n force_high

RTL   = $(addprefix logic/,$(addsuffix .sv,$(LOGIC_TOPS)))
GATES = $(addprefix $(LOGIC_BUILD)/,$(addsuffix .v,$(LOGIC_TOPS)))

IVERILOG = iverilog -g2012 -Wno-timescale -I logic/tests
VVP      = vvp -n -N

.PHONY: logic logic-test logic-reset
.SECONDARY: $(addprefix $(LOGIC_BUILD)/,$(addsuffix .json,$(LOGIC_TOPS)))

logic: $(GATES) $(addprefix $(LOGIC_BUILD)/,$(addsuffix .spice,$(LOGIC_TOPS)))

$(LOGIC_BUILD)/%.v $(LOGIC_BUILD)/%.json: logic/%.sv logic/synth.tcl
	mkdir -p $(LOGIC_BUILD)
	TOP=$* OUT=$(LOGIC_BUILD) yosys -q -l $(LOGIC_BUILD)/$*.yosys.log -c logic/synth.tcl

$(LOGIC_BUILD)/%.spice: $(LOGIC_BUILD)/%.json scripts/yosys_to_spice.py
	$(PYTHON) scripts/yosys_to_spice.py $< $* $(KIT_SPICE) $@ --ports "$(PORTS_$*)"

# rtl runs the SystemVerilog, gate the synthesised netlists, both on the kit's cell models
$(LOGIC_BUILD)/test_%.rtl.vvp: logic/tests/test_%.sv logic/tests/harness.svh $(RTL)
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -o $@ $< $(RTL) $(KIT_CELLS) 2> $@.log || (cat $@.log; false)

$(LOGIC_BUILD)/test_%.gate.vvp: logic/tests/test_%.sv logic/tests/harness.svh $(GATES)
	$(IVERILOG) -DGATE -o $@ $< $(GATES) $(KIT_CELLS) 2> $@.log || (cat $@.log; false)

logic-test: $(foreach test,$(LOGIC_TESTS),$(LOGIC_BUILD)/test_$(test).rtl.vvp $(LOGIC_BUILD)/test_$(test).gate.vvp)
	@status=0; for test in $(LOGIC_TESTS); do for view in rtl gate; do \
	    echo "== $$test ($$view)"; \
	    $(VVP) $(LOGIC_BUILD)/test_$$test.$$view.vvp || status=1; \
	done; done; exit $$status

logic-reset: $(LOGIC_BUILD)/test_reset.rtl.vvp $(LOGIC_BUILD)/test_reset.gate.vvp
	@status=0; for view in rtl gate; do \
	    echo "== reset ($$view)"; \
	    $(VVP) $(LOGIC_BUILD)/test_reset.$$view.vvp || status=1; \
	done; exit $$status
