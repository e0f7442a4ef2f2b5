# Controller through the OpenROAD flow on sky130hd

FLOW_BUILD := build/flow

.PHONY: flow flow-clean

# The script runs the flow afresh in $(FLOW_BUILD), times the routed block at each corner and
# prints the figures.
flow:
	$(PYTHON) flow/run_flow.py

flow-clean:
	rm -rf $(FLOW_BUILD)
