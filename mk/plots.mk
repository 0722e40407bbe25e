# Datasheet plots, drawn with matplotlib from a local environment

PLOT_ENV := $(BUILD)/plot-env
PLOT_PYTHON := $(PLOT_ENV)/bin/python

.PHONY: plot-env datasheet-plots

# install matplotlib, which the machine lacks, from the package registry
$(PLOT_PYTHON):
	@echo "plot-env: installing matplotlib into $(PLOT_ENV)"
	$(PYTHON) -m venv $(PLOT_ENV)
	$(PLOT_PYTHON) -m pip install --quiet matplotlib

plot-env: $(PLOT_PYTHON)

# simulate and draw the datasheet curves into doc/img
datasheet-plots: cosim layout $(PLOT_PYTHON)
	$(PLOT_PYTHON) tools/plot_datasheet.py
