# Long records on the real-number model

BUILD ?= build
PYTHON ?= python3
RECORDS_DIR := $(BUILD)/records
RECORDS_CORNERS := tt_1v80_27C ss_1v62_0C ff_1v98_70C
RECORDS_SPREAD := model/params/spread.txt
RECORDS_SAMPLED := dac_inl rep_match cmp_offset
RECORDS_SAMPLES := 10
RECORDS_SEARCH_SAMPLES := 5
RECORDS_STEP_SAMPLES := 20

.PHONY: model-corners model-spread model-inl model-yield records-check

# Refit the model at each corner and keep its parameter file
model-corners: layout
	@mkdir -p $(RECORDS_DIR)/model model/params
	@for corner in $(RECORDS_CORNERS); do \
		echo "model-corners: model bench at $$corner"; \
		signoff sim signoff/niatrim.toml model --corner $$corner --samples 0 -j 2 \
			--out $(RECORDS_DIR)/model/$$corner > $(RECORDS_DIR)/model/$$corner.log 2>&1 \
			|| { cat $(RECORDS_DIR)/model/$$corner.log; exit 1; }; \
		source=$(RECORDS_DIR)/model/$$corner/spec/model/$$corner/model_params.txt; \
		test -s $$source || { echo "model-corners: the model bench wrote no $$source"; exit 1; }; \
		{ echo "# Copied by make model-corners from the run of"; \
		  echo "# signoff sim signoff/niatrim.toml model --corner $$corner --samples 0 -j 2"; \
		  cat $$source; } > model/params/$$corner.txt; \
		echo "model-corners: wrote model/params/$$corner.txt"; \
	done

# Fit the mismatch spreads from fixed-seed samples at the typical corner
model-spread: layout cosim
	@mkdir -p $(RECORDS_DIR)/spread model/params
	@for bench in $(RECORDS_SAMPLED); do \
		echo "model-spread: $$bench, $(RECORDS_SAMPLES) samples at tt_1v80_27C"; \
		signoff sim signoff/niatrim.toml $$bench --corner tt_1v80_27C \
			--samples $(RECORDS_SAMPLES) -j 2 --out $(RECORDS_DIR)/spread/$$bench \
			> $(RECORDS_DIR)/spread/$$bench.log 2>&1 \
			|| { cat $(RECORDS_DIR)/spread/$$bench.log; exit 1; }; \
	done
	@echo "model-spread: trim_search, $(RECORDS_SEARCH_SAMPLES) samples at tt_1v80_27C"
	@signoff sim signoff/niatrim.toml trim_search --corner tt_1v80_27C \
		--samples $(RECORDS_SEARCH_SAMPLES) -j 2 --out $(RECORDS_DIR)/spread/trim_search \
		> $(RECORDS_DIR)/spread/trim_search.log 2>&1 \
		|| { cat $(RECORDS_DIR)/spread/trim_search.log; exit 1; }
	@echo "model-spread: trim_step, $(RECORDS_STEP_SAMPLES) samples at tt_1v80_27C"
	@signoff sim signoff/niatrim.toml trim_step --corner tt_1v80_27C \
		--samples $(RECORDS_STEP_SAMPLES) -j 2 --out $(RECORDS_DIR)/spread/trim_step \
		> $(RECORDS_DIR)/spread/trim_step.log 2>&1 \
		|| { cat $(RECORDS_DIR)/spread/trim_step.log; exit 1; }
	$(PYTHON) tools/records_spread.py --dac-inl $(RECORDS_DIR)/spread/dac_inl \
		--rep-match $(RECORDS_DIR)/spread/rep_match --cmp-offset $(RECORDS_DIR)/spread/cmp_offset \
		--trim-search $(RECORDS_DIR)/spread/trim_search --trim-step $(RECORDS_DIR)/spread/trim_step \
		--dac-samples $(RECORDS_SAMPLES) --rep-samples $(RECORDS_SAMPLES) \
		--cmp-samples $(RECORDS_SAMPLES) --search-samples $(RECORDS_SEARCH_SAMPLES) \
		--step-samples $(RECORDS_STEP_SAMPLES) --out $(RECORDS_SPREAD)

# DAC INL and DNL over 1000 unit mismatch draws
model-inl: $(PLOT_PYTHON)
	@mkdir -p $(RECORDS_DIR) doc/records doc/img
	$(PLOT_PYTHON) tools/records_inl.py --params model/params/tt_1v80_27C.txt --spread $(RECORDS_SPREAD) \
		--draws 1000 --first-seed 1 --build $(RECORDS_DIR) --record doc/records/model_inl.txt \
		--data $(RECORDS_DIR)/model_inl.csv
	$(PLOT_PYTHON) tools/records_plot.py inl $(RECORDS_DIR)/model_inl.csv doc/img/model_inl.png

# Full scale after the trim search over 10000 drawn parts
model-yield: records-check $(PLOT_PYTHON)
	@mkdir -p $(RECORDS_DIR) doc/records doc/img
	$(PLOT_PYTHON) tools/records_yield.py --corners model/params --spread $(RECORDS_SPREAD) \
		--parts 10000 --seed 1 --build $(RECORDS_DIR) --record doc/records/model_yield.txt \
		--data $(RECORDS_DIR)/model_yield.csv
	$(PLOT_PYTHON) tools/records_plot.py yield $(RECORDS_DIR)/model_yield.csv doc/img/model_yield.png

# Check the yield testbench against the search testbench, and its refusals
# Part 0 of records_parts_good.txt holds the parameters of model_check_params.txt with no
# mismatch, so both testbenches must pick the same codes and reach the same full scale.
RECORDS_GARBLED := $(filter-out %_good.txt,$(wildcard tests/cases/records_parts_*.txt)) \
	$(RECORDS_DIR)/no_such_parts.txt

records-check:
	@mkdir -p $(RECORDS_DIR)
	@echo "records-check: compiling the yield and search testbenches in Icarus"
	@iverilog -g2012 -Wall -Wno-timescale -I model -o $(RECORDS_DIR)/check_yield.vvp \
		model/records_yield_tb.sv model/niatrim_model.sv rtl/sar_trim.sv
	@iverilog -g2012 -Wall -Wno-timescale -I model -o $(RECORDS_DIR)/check_search.vvp \
		model/niatrim_search_tb.sv model/niatrim_model.sv rtl/sar_trim.sv
	@echo "records-check: part 0 against the search testbench"
	@vvp -n $(RECORDS_DIR)/check_yield.vvp +parts=tests/cases/records_parts_good.txt \
		> $(RECORDS_DIR)/check_yield.log 2>&1 || { cat $(RECORDS_DIR)/check_yield.log; exit 1; }
	@vvp -n $(RECORDS_DIR)/check_search.vvp +params=tests/cases/model_check_params.txt \
		+vdd=1.8 +vtrimref=0.8 +rext=32000 > $(RECORDS_DIR)/check_search.log 2>&1 \
		|| { cat $(RECORDS_DIR)/check_search.log; exit 1; }
	@grep -qx "yield: done 2 parts" $(RECORDS_DIR)/check_yield.log \
		|| { echo "records-check: FAIL the yield testbench did not trim both parts"; exit 1; }
	@yield=$$(awk '$$1 == "part" && $$2 == 0 {printf "%d %d %.4f", $$4, $$6, $$10}' \
		$(RECORDS_DIR)/check_yield.log); \
	search=$$(awk '$$1 == "tc_code" {tc = $$3} $$1 == "trim_code" {trim = $$3} \
		$$1 == "fs_a" {fs = $$3 * 1e6} END {printf "%d %d %.4f", tc, trim, fs}' \
		$(RECORDS_DIR)/check_search.log); \
	echo "records-check: TC code, trim code and full scale $$yield against $$search"; \
	test -n "$$yield" && test "$$yield" = "$$search" \
		|| { echo "records-check: FAIL the testbenches disagree"; exit 1; }
	@failed=0; \
	for case in $(RECORDS_GARBLED); do \
		echo "records-check: the yield testbench must refuse $$case"; \
		if vvp -n $(RECORDS_DIR)/check_yield.vvp +parts=$$case > $(RECORDS_DIR)/garbled.log 2>&1; then \
			echo "FAIL $$case accepted"; failed=1; \
		elif ! grep -q "^FATAL.*yield: " $(RECORDS_DIR)/garbled.log; then \
			cat $(RECORDS_DIR)/garbled.log; echo "FAIL $$case failed without a refusal"; failed=1; \
		fi; \
	done; \
	if [ $$failed -ne 0 ]; then echo "records-check: FAILED"; exit 1; fi
	@echo "records-check: all checks passed"
