# Trim logic co-simulation

BUILD ?= build
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/sar_trim_cosim.so
COSIM_ONES_DIR := $(BUILD)/cosim_ones
COSIM_ONES_LIB := $(COSIM_ONES_DIR)/sar_trim_ones.so
COSIM_SOURCES := rtl/sar_trim_cosim.sv rtl/sar_trim.sv

.PHONY: cosim

cosim: $(COSIM_LIB) $(COSIM_ONES_LIB)

# vlnggen names its output after the first .v source and works in the current folder,
# so each top is linked in as a .v file inside its own build folder.
define vlnggen_build
	@echo "cosim: building $@ with ngspice vlnggen"
	rm -rf $(1)
	mkdir -p $(1)
	ln -s $(abspath $(2)) $(1)/$(3).v
	cd $(1) && ngspice vlnggen -- --top-module $(3) --build-jobs 2 \
		$(3).v $(abspath $(4)) > vlnggen.log 2>&1 \
		|| { tail -n 30 vlnggen.log; exit 1; }
	@test -f $@ || { tail -n 30 $(1)/vlnggen.log; echo "cosim: no library made"; exit 1; }
	@echo "cosim: $@ ready"
endef

$(COSIM_LIB): $(COSIM_SOURCES)
	$(call vlnggen_build,$(COSIM_DIR),rtl/sar_trim_cosim.sv,sar_trim_cosim,rtl/sar_trim.sv)

# The power-up bench's logic starts every register at one, through its own wrapper.
$(COSIM_ONES_LIB): benches/power_up_logic.sv $(COSIM_SOURCES)
	$(call vlnggen_build,$(COSIM_ONES_DIR),benches/power_up_logic.sv,sar_trim_ones,rtl/sar_trim_cosim.sv rtl/sar_trim.sv)
