# ============================================================================
# logic.mk
# Control logic lint, synthesis read, reset test and unit checks
# ============================================================================

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

LOGIC_SRC   := $(sort $(wildcard rtl/*.sv))
LOGIC_TOP   := glowtap_ctrl
LOGIC_BUILD := build/logic

# Latch cell types after proc; any of them fails the read
LOGIC_LATCHES := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$sr

LOGIC_YOSYS := read_slang $(LOGIC_SRC) --top $(LOGIC_TOP); \
               hierarchy -check -top $(LOGIC_TOP); \
               proc; \
               check -assert; \
               select -assert-none $(LOGIC_LATCHES); \
               synth -top $(LOGIC_TOP); \
               check -assert; \
               tee -o $(LOGIC_BUILD)/synth_stat.txt stat

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

.PHONY: rtl-lint reset logic-unit

rtl-lint:
	@for tool in verilator yosys; do \
	    command -v $$tool >/dev/null 2>&1 || { echo "rtl-lint: $$tool not found" >&2; exit 1; }; \
	done
	verilator --lint-only -Wall --top-module $(LOGIC_TOP) $(LOGIC_SRC)
	@mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/yosys.log -p '$(LOGIC_YOSYS)'
	@if grep -q -E '^Warning:|: warning:' $(LOGIC_BUILD)/yosys.log; then \
	    grep -E '^Warning:|: warning:' $(LOGIC_BUILD)/yosys.log >&2; \
	    echo "rtl-lint: Yosys warnings in $(LOGIC_BUILD)/yosys.log" >&2; exit 1; \
	fi
	@grep -E '^ +[0-9]+ +cells$$' $(LOGIC_BUILD)/synth_stat.txt | sed 's/^ */rtl-lint: synthesised to /'

reset:
	bash tests/logic/run_icarus.sh reset $(LOGIC_BUILD)/reset

logic-unit:
	bash tests/logic/run_icarus.sh unit $(LOGIC_BUILD)/unit
