PYTHON ?= python3

LOGIC_DIR := build/logic
LOGIC_SOURCES := rtl/eisfir_seq.sv rtl/eisfir_window.svh model/eisfir_model.sv

.PHONY: logic logic-bench logic-reset logic-test vector-digests

logic: logic-bench logic-reset

logic-bench: $(LOGIC_SOURCES) benches/logic.py benches/logic_bench.sv
	OMP_NUM_THREADS=1 $(PYTHON) benches/logic.py $(LOGIC_DIR)/bench

logic-reset: rtl/eisfir_seq.sv benches/reset.py benches/reset_tb.sv
	$(PYTHON) benches/reset.py $(LOGIC_DIR)/reset

logic-test:
	OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q tests/test_logic.py tests/test_sequencer_vectors.py

# after a deliberate change of the sequencer's outputs, once the replayed benches have been rerun
vector-digests:
	$(PYTHON) tests/test_sequencer_vectors.py --write
