PROBES := benches/probes/probes.toml
PROBES_OUT := build/probes
PROBE := $(PYTHON) -m eisfir.probes

.PHONY: probes probes-vg probes-ladder probes-path probes-wake

# one step after another, because each step already runs up to three simulations
probes: build
	$(MAKE) probes-vg
	$(MAKE) probes-ladder
	$(MAKE) probes-path
	$(MAKE) probes-wake

# slow_cold, where the integrator loop is slowest
VG_RUNS := $(PROBES_OUT)/vg/spec/vg
probes-vg: build
	$(SIGNOFF) sim $(PROBES) vg -j 3 --corner slow_cold --at level=0.8,0,-0.8 --out $(PROBES_OUT)/vg
	$(PROBE) --vddd 1.08 vg --table $(PROBES_OUT)/vg \
	  --run 0.8 $(VG_RUNS)/slow_cold_level_0.8/wave.txt \
	  --run 0 $(VG_RUNS)/slow_cold_level_0.0/wave.txt \
	  --run -0.8 $(VG_RUNS)/slow_cold_level_-0.8/wave.txt

# ladders alone behind the divider and behind a stiff source, then each bit's ac current
probes-ladder: build
	$(SIGNOFF) sim $(PROBES) ladder_tone -j 3 --corner typical,fast_hot --at source=100k,1 --out $(PROBES_OUT)/ladder_tone
	$(SIGNOFF) sim $(PROBES) ladder_ac -j 2 --corner typical,fast_hot --out $(PROBES_OUT)/ladder_ac
	$(SIGNOFF) sim $(PROBES) ladder_caps --corner typical,fast_hot --out $(PROBES_OUT)/ladder_caps

probes-path: build
	$(SIGNOFF) sim $(PROBES) path_tone -j 2 --corner typical,fast_hot --out $(PROBES_OUT)/path_tone

# first and second windows of each path after the wake, and the banks' plates before they join vg
probes-wake: build
	$(SIGNOFF) sim $(PROBES) first_window -j 2 --corner typical --at level=0.8,-0.8 --out $(PROBES_OUT)/first_window
	$(SIGNOFF) sim $(PROBES) wake_banks --corner typical --at level=0.8 --out $(PROBES_OUT)/wake_banks
