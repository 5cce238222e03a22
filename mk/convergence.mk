CONVERGENCE := benches/convergence.toml
CONVERGENCE_OUT := build/convergence

.PHONY: convergence

# the stopband and function decks at typical, at the sign-off tolerance and at reltol 1e-5,
# then every strobed sample of the tighter run against the looser one
convergence: build
	$(SIGNOFF) sim $(CONFIG) function stopband -j 2 --corner typical --out $(CONVERGENCE_OUT)/loose
	$(SIGNOFF) sim $(CONVERGENCE) function stopband -j 2 --corner typical --out $(CONVERGENCE_OUT)/tight
	for bench in function stopband; do \
	  $(COMPARE) $(CONVERGENCE_OUT)/loose/spec/$$bench/typical/wave.txt \
	    $(CONVERGENCE_OUT)/tight/spec/$$bench/typical/wave.txt --name $$bench || exit 1; \
	done
