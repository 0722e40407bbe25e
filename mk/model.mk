# Real-number model checks

BUILD ?= build
MODEL_DIR := $(BUILD)/model
MODEL_CHECK_SOURCES := model/niatrim_model_check.sv model/niatrim_model.sv
MODEL_SEARCH_SOURCES := model/niatrim_search_tb.sv model/niatrim_model.sv rtl/sar_trim.sv
MODEL_CHECK_ARGS := +params=tests/cases/model_check_params.txt +expected=tests/cases/model_check_expected.txt
MODEL_GARBLED := $(sort $(wildcard tests/cases/model_garbled_*.txt)) $(MODEL_DIR)/no_such_params.txt
MODEL_ICARUS := $(MODEL_DIR)/check.vvp
MODEL_VERILATOR := $(MODEL_DIR)/verilator/niatrim_model_check

.PHONY: model-check model-params

model-check:
	@mkdir -p $(MODEL_DIR)
	@echo "model-check: compiling the model and its self-test in Icarus"
	iverilog -g2012 -Wall -Wno-timescale -I model -o $(MODEL_ICARUS) $(MODEL_CHECK_SOURCES)
	@echo "model-check: compiling the search testbench in Icarus"
	iverilog -g2012 -Wall -Wno-timescale -I model -o $(MODEL_DIR)/search.vvp $(MODEL_SEARCH_SOURCES)
	@echo "model-check: compiling the model and its self-test in Verilator"
	verilator --binary -j 2 -Wall -Wno-DECLFILENAME -Imodel --top-module niatrim_model_check \
		-Mdir $(MODEL_DIR)/verilator -o niatrim_model_check $(MODEL_CHECK_SOURCES) \
		> $(MODEL_DIR)/verilator.log 2>&1 || { tail -n 30 $(MODEL_DIR)/verilator.log; exit 1; }
	@echo "model-check: known answers in Icarus"
	vvp -n $(MODEL_ICARUS) $(MODEL_CHECK_ARGS)
	@echo "model-check: known answers in Verilator"
	$(MODEL_VERILATOR) $(MODEL_CHECK_ARGS)
	@# Each garbled parameter file must be refused by the reader in both simulators.
	@failed=0; \
	for case in $(MODEL_GARBLED); do \
		for simulator in icarus verilator; do \
			echo "model-check: $$simulator must refuse $$case"; \
			if [ $$simulator = icarus ]; then \
				command="vvp -n $(MODEL_ICARUS)"; \
			else \
				command="$(MODEL_VERILATOR)"; \
			fi; \
			if $$command +params=$$case +expected=tests/cases/model_check_expected.txt \
					> $(MODEL_DIR)/garbled.log 2>&1; then \
				echo "FAIL $$case accepted by $$simulator"; failed=1; \
			elif ! grep -q "parameter file .* refused" $(MODEL_DIR)/garbled.log; then \
				cat $(MODEL_DIR)/garbled.log; \
				echo "FAIL $$case failed in $$simulator without a refusal"; failed=1; \
			else \
				grep "model params:" $(MODEL_DIR)/garbled.log | head -n 1; \
			fi; \
		done; \
	done; \
	if [ $$failed -ne 0 ]; then echo "model-check: FAILED"; exit 1; fi
	@echo "model-check: all checks passed"

# Refit the model at the typical corner and copy the generated include into model/
model-params: layout
	@mkdir -p $(MODEL_DIR)
	@echo "model-params: model bench at tt_1v80_27C"
	signoff sim signoff/niatrim.toml model --corner tt_1v80_27C --samples 0 -j 1 \
		--out $(MODEL_DIR)/tt > $(MODEL_DIR)/tt.log 2>&1 || { cat $(MODEL_DIR)/tt.log; exit 1; }
	cp $(MODEL_DIR)/tt/spec/model/tt_1v80_27C/niatrim_model_params.svh model/niatrim_model_params.svh
	@echo "model-params: model/niatrim_model_params.svh updated"
