# Trim logic co-simulation

BUILD ?= build
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/sar_trim_cosim.so
COSIM_SOURCES := rtl/sar_trim_cosim.sv rtl/sar_trim.sv

.PHONY: cosim

cosim: $(COSIM_LIB)

# vlnggen names its output after the first .v source and works in the current folder,
# so the wrapper is linked in as a .v file inside the build folder.
$(COSIM_LIB): $(COSIM_SOURCES)
	@echo "cosim: building $@ with ngspice vlnggen"
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath rtl/sar_trim_cosim.sv) $(COSIM_DIR)/sar_trim_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module sar_trim_cosim --build-jobs 2 \
		sar_trim_cosim.v $(abspath rtl/sar_trim.sv) > vlnggen.log 2>&1 \
		|| { tail -n 30 vlnggen.log; exit 1; }
	@test -f $@ || { tail -n 30 $(COSIM_DIR)/vlnggen.log; echo "cosim: no library made"; exit 1; }
	@echo "cosim: $@ ready"
