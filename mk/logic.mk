# Trim logic bench and reset test

BUILD ?= build
LOGIC_OUT := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/logic)
LOGIC_CASES := tests/cases/logic_bench.txt
LOGIC_IVERILOG := iverilog -g2012 -Wall -Wno-timescale
HD_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIBERTY := $(HD_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_VERILOG := $(HD_CELLS)/verilog/primitives.v $(HD_CELLS)/verilog/sky130_fd_sc_hd.v

.PHONY: logic-bench logic-reset logic-check

logic-bench:
	@for tool in iverilog vvp; do \
		command -v $$tool > /dev/null || { echo "logic-bench: $$tool not found"; exit 1; }; \
	done
	@mkdir -p $(LOGIC_OUT)
	@echo "logic-bench: compiling the bench with rtl/sar_trim.sv and model/niatrim_model.sv"
	@$(LOGIC_IVERILOG) -I model -o $(LOGIC_OUT)/logic_bench.vvp tests/logic/logic_bench.sv \
		rtl/sar_trim.sv model/niatrim_model.sv > $(LOGIC_OUT)/logic_bench_compile.log 2>&1 \
		|| { cat $(LOGIC_OUT)/logic_bench_compile.log; echo "logic-bench: compile failed"; exit 1; }
	@echo "logic-bench: running the cases of $(LOGIC_CASES)"
	@vvp -n $(LOGIC_OUT)/logic_bench.vvp +cases=$(LOGIC_CASES) > $(LOGIC_OUT)/logic_bench.log 2>&1; \
		status=$$?; cat $(LOGIC_OUT)/logic_bench.log; \
		test $$status -eq 0 || { echo "logic-bench: simulation failed"; exit 1; }
	@grep -qE '^failures = [0-9]+$$' $(LOGIC_OUT)/logic_bench.log \
		|| { echo "logic-bench: no failure count printed"; exit 1; }

# The gate netlist is mapped to the kit's cells so that the test also sees the reset
# behaviour of real flops, and the low-power isolation cells are kept out of the mapping.
logic-reset:
	@for tool in iverilog vvp yosys; do \
		command -v $$tool > /dev/null || { echo "logic-reset: $$tool not found"; exit 1; }; \
	done
	@test -f $(HD_LIBERTY) || { echo "logic-reset: no Liberty at $(HD_LIBERTY)"; exit 1; }
	@mkdir -p $(LOGIC_OUT)
	@echo "logic-reset: compiling the test with rtl/sar_trim.sv"
	@$(LOGIC_IVERILOG) -o $(LOGIC_OUT)/logic_reset_rtl.vvp tests/logic/logic_reset.sv rtl/sar_trim.sv \
		> $(LOGIC_OUT)/logic_reset_rtl_compile.log 2>&1 \
		|| { cat $(LOGIC_OUT)/logic_reset_rtl_compile.log; echo "logic-reset: compile failed"; exit 1; }
	@echo "logic-reset: mapping sar_trim to sky130_fd_sc_hd with Yosys"
	@yosys -q -l $(LOGIC_OUT)/sar_trim_gates.log -p "read_liberty -lib $(HD_LIBERTY); \
		read_slang rtl/sar_trim.sv; \
		synth -top sar_trim -flatten; \
		dfflibmap -liberty $(HD_LIBERTY) -dont_use *lpflow*; \
		abc -liberty $(HD_LIBERTY) -dont_use *lpflow*; \
		opt_clean; check -assert; \
		write_verilog -noattr $(LOGIC_OUT)/sar_trim_gates.v" > /dev/null 2>&1 \
		|| { tail -n 30 $(LOGIC_OUT)/sar_trim_gates.log; echo "logic-reset: synthesis failed"; exit 1; }
	@! grep -q '\\$$_' $(LOGIC_OUT)/sar_trim_gates.v \
		|| { echo "logic-reset: unmapped cells left in the gate netlist"; exit 1; }
	@echo "logic-reset: $$(grep -c 'sky130_fd_sc_hd__' $(LOGIC_OUT)/sar_trim_gates.v) kit cells in $(LOGIC_OUT)/sar_trim_gates.v"
	@echo "logic-reset: compiling the test with the gate netlist and the kit's cell models"
	@$(LOGIC_IVERILOG) -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(LOGIC_OUT)/logic_reset_gates.vvp \
		tests/logic/logic_reset.sv $(LOGIC_OUT)/sar_trim_gates.v $(HD_VERILOG) \
		> $(LOGIC_OUT)/logic_reset_gates_compile.log 2>&1 \
		|| { tail -n 30 $(LOGIC_OUT)/logic_reset_gates_compile.log; echo "logic-reset: compile failed"; exit 1; }
	@for netlist in rtl gates; do \
		vvp -n $(LOGIC_OUT)/logic_reset_$$netlist.vvp +netlist=$$netlist \
			> $(LOGIC_OUT)/logic_reset_$$netlist.log 2>&1; \
		status=$$?; grep -v '^unknown_outputs = ' $(LOGIC_OUT)/logic_reset_$$netlist.log; \
		test $$status -eq 0 || { echo "logic-reset: simulation of the $$netlist netlist failed"; exit 1; }; \
	done
	@total=0; \
	for netlist in rtl gates; do \
		count=$$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$$/\1/p' $(LOGIC_OUT)/logic_reset_$$netlist.log); \
		test -n "$$count" || { echo "logic-reset: no unknown count from the $$netlist netlist"; exit 1; }; \
		echo "logic-reset: $$count unknown outputs on the $$netlist netlist"; \
		total=$$((total + count)); \
	done; \
	echo "unknown_outputs = $$total" | tee $(LOGIC_OUT)/logic_reset.log

# Quick logic checks for make test
logic-check: logic-bench logic-reset
	@grep -qx 'failures = 0' $(LOGIC_OUT)/logic_bench.log \
		|| { echo "logic-check: the trim search bench has failures"; exit 1; }
	@grep -qx 'unknown_outputs = 0' $(LOGIC_OUT)/logic_reset.log \
		|| { echo "logic-check: the reset test found unknown outputs"; exit 1; }
	@echo "logic-check: all logic tests passed"
