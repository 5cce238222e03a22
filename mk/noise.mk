NOISE_OUT := build/work/sheet/noise
NOISE_CONFIG := $(NOISE_OUT)/noise.toml
NOISE_CORNERS := typical,slow_cold,fast_hot

.PHONY: noise

# the bench stays out of the sign-off configuration, so its configuration is written here
$(NOISE_CONFIG): mk/noise.mk
	@mkdir -p $(@D)
	printf '%s\n' '# noise estimate outside ci (make noise)' 'include = "signoff/eisfir.toml"' '' \
	  '[[bench]]' 'name = "noise"' 'deck = "benches/noise.sp"' \
	  'post = "python3 -m eisfir.noise $$SIGNOFF_DIR"' 'minutes = 10' > $@

# three corners of about 100 s each on two cores
noise: build $(NOISE_CONFIG)
	OMP_NUM_THREADS=1 $(SIGNOFF) sim $(NOISE_CONFIG) noise -j 2 --corner $(NOISE_CORNERS) --samples 0 --out $(NOISE_OUT)/runs
