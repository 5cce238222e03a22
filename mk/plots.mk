SHEET_RUN ?= build/signoff/eisfir/spec
SHEET_PLOTS := doc/model_stopband.png doc/wakeup.png

.PHONY: sheet-plots accuracy

# the model's curves take a few minutes of Icarus on two cores, and are kept in build/work/sheet
sheet-plots: build/requirements.stamp
	$(PYTHON) -m eisfir.plots model-stopband doc/model_stopband.png --run $(SHEET_RUN)
	$(PYTHON) -m eisfir.plots wakeup doc/wakeup.png --run $(SHEET_RUN)

accuracy: build/requirements.stamp
	$(PYTHON) -m eisfir.accuracy $(SHEET_RUN)
