# Logic typed out on kit gates

BUILD ?= build
GATES_DIR := $(BUILD)/gates
GATES_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: gates

# The netlists are committed, so neither make nor make test runs this target.
gates:
	@command -v yosys > /dev/null || { echo "gates: yosys not found"; exit 1; }
	@mkdir -p $(GATES_DIR)
	@echo "gates: synthesising dac8_decoder"
	@PDK_ROOT=$(PDK_ROOT) yosys -q -l $(GATES_DIR)/dac8_decoder.log \
		-p "tcl tools/gates.tcl dac8_decoder $(GATES_DIR)/dac8_decoder.v -- rtl/dac8_decoder.sv" \
		> /dev/null 2>&1 || { tail -n 30 $(GATES_DIR)/dac8_decoder.log; echo "gates: synthesis failed"; exit 1; }
	$(PYTHON) tools/gates_to_spice.py $(GATES_DIR)/dac8_decoder.v netlist/dac8_decoder.spice \
		--kit $(GATES_KIT) --ports "load por_n rst_n code u b"
	@echo "gates: synthesising sar_trim with buf_2 on every output"
	@PDK_ROOT=$(PDK_ROOT) yosys -q -l $(GATES_DIR)/sar_trim.log \
		-p "tcl tools/gates.tcl sar_trim $(GATES_DIR)/sar_trim.v buf_2 -- rtl/sar_trim.sv" \
		> /dev/null 2>&1 || { tail -n 30 $(GATES_DIR)/sar_trim.log; echo "gates: synthesis failed"; exit 1; }
	$(PYTHON) tools/gates_to_spice.py $(GATES_DIR)/sar_trim.v netlist/sar_trim_gates.spice \
		--kit $(GATES_KIT) --name sar_trim_gates

# Every flop of a block must be of one type, so that its outputs switch alike.
	@for top in dac8_decoder sar_trim; do \
		flops=$$(grep -oE 'sky130_fd_sc_hd__df[a-z0-9_]+' $(GATES_DIR)/$$top.v | sort | uniq -c); \
		echo "gates: $$top has $$(grep -c ' sky130_fd_sc_hd__' $(GATES_DIR)/$$top.v) cells, flops:" $$flops; \
		test $$(echo "$$flops" | wc -l) -eq 1 || { echo "gates: $$top has more than one flop type"; exit 1; }; \
	done
