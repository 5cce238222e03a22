PYTHON ?= python3
FLOW_OUT ?= build/flow

.PHONY: flow flow-test

# sequencer through the stock OpenROAD flow on two cores
flow:
	OMP_NUM_THREADS=1 $(PYTHON) flow/run.py --out $(FLOW_OUT) --cores 2

flow-test:
	$(PYTHON) -m pytest -q tests/test_flow_netlist.py
