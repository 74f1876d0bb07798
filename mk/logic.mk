# ---------------------------------------------------------------------------
# logic.mk  -  March controller testbenches
# ---------------------------------------------------------------------------

LOGIC_BUILD   = build/logic
LOGIC_MARCH   = $(LOGIC_BUILD)/march_tb
LOGIC_RESET   = $(LOGIC_BUILD)/reset_tb
LOGIC_SOURCES = rtl/march_ctrl.sv logic/core_model.sv logic/march_tb.sv

.PHONY: logic logic-march logic-reset march-rtl march-reset

logic: logic-march logic-reset

# Both testbenches are remade on every call. Verilator hashes its sources and
# recompiles what changed, so a patched copy of the controller is never
# judged by an older binary. Compiler output goes to a log, to keep it out of
# the lines that signoff reads.
logic-march:
	@mkdir -p $(LOGIC_MARCH)
	@verilator --binary --timing --timescale 1ns/1ps --build-jobs 2 \
	  -Wno-fatal --top-module march_tb --Mdir $(LOGIC_MARCH) -o Vmarch_tb \
	  $(LOGIC_SOURCES) > $(LOGIC_BUILD)/march_tb_build.log 2>&1 \
	  || { cat $(LOGIC_BUILD)/march_tb_build.log >&2; exit 1; }

logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	@rm -f $(LOGIC_RESET).vvp
	@iverilog -g2012 -o $(LOGIC_RESET).vvp -s reset_tb rtl/march_ctrl.sv logic/reset_tb.sv \
	  > $(LOGIC_BUILD)/reset_tb_build.log 2>&1 \
	  || { cat $(LOGIC_BUILD)/reset_tb_build.log >&2; exit 1; }

# bench commands
march-rtl: logic-march
	@sh logic/run_bench.sh failures $(LOGIC_MARCH)/Vmarch_tb +verilator+quiet

march-reset: logic-reset
	@sh logic/run_bench.sh unknown_outputs vvp -n $(LOGIC_RESET).vvp
