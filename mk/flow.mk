# Stock OpenROAD flow for the trim logic

FLOW_GDS := build/flow/orfs/results/sky130hd/sar_trim/base/6_final.gds
FLOW_IMAGE := doc/img/sar_trim_layout.png

.PHONY: logic-flow flow-image

logic-flow:
	$(PYTHON) flow/run_flow.py

# Run the flow first when no GDS is left from an earlier run
flow-image:
	@test -f $(FLOW_GDS) || $(PYTHON) flow/run_flow.py
	$(PYTHON_EXE) flow/layout_image.py $(FLOW_GDS) $(FLOW_IMAGE) 700
