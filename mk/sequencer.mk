PYTHON ?= python3

SEQUENCER_RTL := rtl/eisfir_seq.sv rtl/eisfir_window.svh
VECTOR_SETS := stopband agreement image power powerdown
VECTOR_FILES := $(VECTOR_SETS:%=build/vectors/%.inc)
SEQUENCER_OUTPUTS := build/eisfir_seq.vvp build/eisfir_seq_record.vvp $(VECTOR_FILES)

.PHONY: window window-check sequencer vectors sequencer-test

window: rtl/eisfir_window.svh benches/window.inc

rtl/eisfir_window.svh benches/window.inc &: eisfir/window.py
	OMP_NUM_THREADS=1 $(PYTHON) -m eisfir.window

window-check:
	OMP_NUM_THREADS=1 $(PYTHON) -m eisfir.window --check

sequencer: build/eisfir_seq.vvp build/eisfir_seq_record.vvp

build/eisfir_seq.vvp: $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -I rtl -o $@ rtl/eisfir_seq.sv

build/eisfir_seq_record.vvp: $(SEQUENCER_RTL) rtl/eisfir_seq_record.sv
	@mkdir -p $(@D)
	iverilog -g2012 -I rtl -o $@ rtl/eisfir_seq.sv rtl/eisfir_seq_record.sv

vectors: $(VECTOR_FILES)

VECTORS = $(PYTHON) -m eisfir.vectors --recorder build/eisfir_seq_record.vvp

build/vectors/stopband.inc: build/eisfir_seq_record.vvp eisfir/vectors.py
	$(VECTORS) $@ --rst-release 0.3 --en-rise 0.5 --cont 1 --stop 245

build/vectors/agreement.inc: build/eisfir_seq_record.vvp eisfir/vectors.py
	$(VECTORS) $@ --rst-release 0.3 --en-rise 0.5 --cont 1 --stop 153

build/vectors/image.inc: build/eisfir_seq_record.vvp eisfir/vectors.py
	$(VECTORS) $@ --rst-release 0.3 --en-rise 0.5 --cont 1 --stop 115

build/vectors/power.inc: build/eisfir_seq_record.vvp eisfir/vectors.py
	$(VECTORS) $@ --rst-release 0.3 --en-rise 0.5 --cont 1 --stop 65

build/vectors/powerdown.inc: build/eisfir_seq_record.vvp eisfir/vectors.py
	$(VECTORS) $@ --rst-release 0.3 --cont 1 --stop 30

sequencer-test: build/eisfir_seq_record.vvp
	OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q tests/test_window.py tests/test_vectors.py
