# Niatrim builds and tests

BUILD ?= build
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := $(sort $(basename $(notdir $(filter-out layout/draw.py layout/plot_layout.py,$(wildcard layout/*.py)))))
GDS := $(DRAWN:%=$(BUILD)/gds/%.gds)

.PHONY: all netlists test unit layout layout-image signoff-run crossings dac8-corners size-ref clean

all: cosim $(GDS)
	@echo "make: trim search at tt_1v80_27C"
	@mkdir -p $(BUILD)
	signoff sim signoff/niatrim.toml trim_search --corner tt_1v80_27C --at temp=27 --samples 0 -j 1 > $(BUILD)/trim_search_tt.log
	@grep -m1 -oE "trim_code=[0-9]+, fs_ua=[0-9.]+" $(BUILD)/trim_search_tt.log \
		|| { cat $(BUILD)/trim_search_tt.log; echo "make: no trimmed full scale printed"; exit 1; }

include $(sort $(wildcard mk/*.mk))

# regenerate the typed-out netlists
netlists:
	$(PYTHON) tools/gen_vtoi.py netlist/vtoi.spice
	$(PYTHON) tools/gen_dac.py netlist/dac.spice
	$(PYTHON) tools/gen_pmirror8.py netlist/pmirror8.spice

# draw every drawn block
layout: $(GDS)

$(BUILD)/gds/%.gds: layout/%.py layout/draw.py
	@echo "make: drawing $*"
	$(PYTHON_EXE) layout/$*.py $@

layout-image: $(GDS)
	@for cell in $(DRAWN); do \
		$(PYTHON_EXE) layout/plot_layout.py $(BUILD)/gds/$$cell.gds doc/img/$${cell}_layout.png 1600 || exit 1; \
	done

unit:
	@echo "make: measurement tests"
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# Run every configuration at once and print each log in turn
# The configurations share the cores, so the short block runs and the 8-bit runs fill the gaps
# that the longest 6-bit runs leave at the end.
signoff-run: cosim layout
	@mkdir -p $(BUILD)/signoff-logs
	@rm -f $(BUILD)/signoff-logs/*.status
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "make: signoff run $$config, logged to $(BUILD)/signoff-logs/$$name.log"; \
		{ signoff run $$config > $(BUILD)/signoff-logs/$$name.log 2>&1; \
		  echo $$? > $(BUILD)/signoff-logs/$$name.status; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "make: signoff run $$config"; \
		cat $(BUILD)/signoff-logs/$$name.log; \
		code=$$(cat $(BUILD)/signoff-logs/$$name.status 2>/dev/null || echo missing); \
		test "$$code" = 0 || { echo "make: signoff run $$config ended with $$code"; status=1; }; \
	done; exit $$status

test: unit logic-check model-check signoff-run

# shortest block benches at the corners and crossings, outside CI
crossings: layout
	@mkdir -p $(BUILD)
	@for bench in trim_range loop_pm loop_pm_t0 loop_pm_t63 loop_pm_obs ref_tc ref_psrr startup startup_dip dac_inl cmp_kickback por_dip_zero por_dip_low; do \
		echo "make: $$bench at the corners and crossings"; \
		signoff sim runs/crossings.toml $$bench -j 2 --samples 0 --out $(BUILD)/crossings/$$bench \
			> $(BUILD)/crossings_$$bench.log || exit 1; \
		grep -E "^row" $(BUILD)/crossings_$$bench.log; \
	done
	@for bench in loop_pm8 startup8 dac8_glitch; do \
		echo "make: $$bench at the corners and crossings"; \
		signoff sim runs/crossings8.toml $$bench -j 2 --samples 0 --out $(BUILD)/crossings/$$bench \
			> $(BUILD)/crossings_$$bench.log || exit 1; \
		grep -E "^row" $(BUILD)/crossings_$$bench.log; \
	done

# 8-bit DAC INL and DNL, five samples at the slow and fast corners, outside CI
dac8-corners:
	@mkdir -p $(BUILD)
	@echo "make: dac8_inl at the slow and fast corners"
	signoff run runs/dac8_corners.toml -j 4 --out $(BUILD)/dac8_corners > $(BUILD)/dac8_corners.log 2>&1 \
		|| { tail -n 30 $(BUILD)/dac8_corners.log; exit 1; }
	@tail -n 4 $(BUILD)/dac8_corners.log

# zero-TC ratio from the sizing script at the three process corners, outside CI
size-ref:
	@mkdir -p $(BUILD)/size_ref
	@for corner in tt ss ff; do \
		echo "make: size_ref at $$corner"; \
		$(PYTHON) tools/size_ref.py --corner $$corner > $(BUILD)/size_ref/$$corner.txt || exit 1; \
		grep -E "^k_ratio =" $(BUILD)/size_ref/$$corner.txt; \
	done

clean:
	rm -rf $(BUILD)
