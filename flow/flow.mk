# Register through the stock OpenROAD flow on ihp-sg13g2

.PHONY: flow

# Routed run and its figures in build/flow, every output of the flow included
flow:
	python3 flow/run.py build/flow
