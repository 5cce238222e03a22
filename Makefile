PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/eisfir.toml

.PHONY: all build test sim signoff window clean

all: build

-include mk/sequencer.mk

build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

build: build/requirements.stamp $(SEQUENCER_OUTPUTS)

test: build
	$(PYTHON) -m pytest -q tests

# typical whole-macro run, sequencer live, with its figures
sim: build
	$(SIGNOFF) sim $(CONFIG) function --corner typical

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
