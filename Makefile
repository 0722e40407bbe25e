# Niatrim builds and tests

BUILD ?= build
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists test unit signoff-run crossings clean

all: cosim
	@echo "make: trim search at tt_1v80_27C"
	@mkdir -p $(BUILD)
	signoff sim signoff/niatrim.toml trim_search --corner tt_1v80_27C --samples 0 -j 2 > $(BUILD)/trim_search_tt.log
	@grep -m1 -oE "trim_code=[0-9]+, fs_ua=[0-9.]+" $(BUILD)/trim_search_tt.log \
		|| { cat $(BUILD)/trim_search_tt.log; echo "make: no trimmed full scale printed"; exit 1; }

include mk/cosim.mk

# regenerate the typed-out netlists
netlists:
	$(PYTHON) tools/gen_vtoi.py netlist/vtoi.spice
	$(PYTHON) tools/gen_dac.py netlist/dac.spice

unit:
	@echo "make: measurement tests"
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff-run: cosim
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit logic-check signoff-run

# trim range and loop margin at the corners and crossings, outside CI
crossings:
	@mkdir -p $(BUILD)
	signoff sim runs/crossings.toml trim_range -j 2 | tee $(BUILD)/crossings_trim_range.log
	signoff sim runs/crossings.toml loop_pm -j 2 | tee $(BUILD)/crossings_loop_pm.log

clean:
	rm -rf $(BUILD)
