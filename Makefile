PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/eisfir.toml

.PHONY: all build test sim signoff plots crossings clean

all: build

-include mk/sequencer.mk
-include mk/recorded.mk
-include mk/layout.mk
-include mk/probes.mk
-include mk/convergence.mk
-include mk/logic.mk
-include mk/noise.mk
-include mk/plots.mk
-include mk/flow.mk

build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

build: build/requirements.stamp $(SEQUENCER_OUTPUTS) $(LAYOUT_GDS)

test: build
	$(PYTHON) -m pytest -q tests

# typical whole-macro run, sequencer live, with its figures
sim: build
	$(SIGNOFF) sim $(CONFIG) function --corner typical

signoff: build
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/ladder.toml

clean:
	rm -rf build

# datasheet plot from the last whole sign-off run
RUN_SPEC := build/signoff/eisfir/spec
plots:
	$(PYTHON) -m eisfir.plots doc/window_response.png \
	  $(foreach corner,typical slow_cold fast_hot,--stopband $(corner) $(RUN_SPEC)/stopband/$(corner)/post.log)

# blocks at the crossed corners, outside ci
crossings: build
	$(PYTHON) benches/crossings/crossings.py
