RECORDED := benches/recorded.toml
RECORDED_OUT := build/recorded
COMPARE := $(PYTHON) -m eisfir.compare

.PHONY: recorded recorded-overload recorded-skew recorded-vddd recorded-slow-hot

recorded: recorded-overload recorded-skew recorded-vddd recorded-slow-hot

# image schedule: four samples before the step, one across it, four after
OVERLOAD_RUNS := $(RECORDED_OUT)/overload/spec/overload
recorded-overload: build
	$(SIGNOFF) sim $(RECORDED) overload --corner typical --at over=0.8,1.5 --out $(RECORDED_OUT)/overload
	$(COMPARE) $(OVERLOAD_RUNS)/typical_over_0.8/wave.txt $(OVERLOAD_RUNS)/typical_over_1.5/wave.txt \
	  --name overload --count 4 --ratio 1.875
	$(COMPARE) $(OVERLOAD_RUNS)/typical_over_0.8/wave.txt $(OVERLOAD_RUNS)/typical_over_1.5/wave.txt \
	  --name recovery --first 5 --count 4

build/vectors/skew_%.inc: build/eisfir_seq_record.vvp eisfir/vectors.py
	$(VECTORS) $@ --rst-release 0.3 --en-rise 0.5 --cont 1 --stop 115 --skew 2 --late $*

# the even bits' skew again, made by moving the odd bits 2 ns early
build/vectors/skew_early.inc: build/eisfir_seq_record.vvp eisfir/vectors.py
	$(VECTORS) $@ --rst-release 0.3 --en-rise 0.5 --cont 1 --stop 115 --skew -2 --late odd

# one run at a time, since all read build/vectors/skew.inc
$(OVERLOAD_RUNS)/typical_over_0.8/wave.txt:
	$(MAKE) recorded-overload

SKEW_RUNS := even odd early
recorded-skew: build $(SKEW_RUNS:%=build/vectors/skew_%.inc) $(OVERLOAD_RUNS)/typical_over_0.8/wave.txt
	status=0; for late in $(SKEW_RUNS); do \
	  cp build/vectors/skew_$$late.inc build/vectors/skew.inc && \
	  $(SIGNOFF) sim $(RECORDED) skew --corner typical --out $(RECORDED_OUT)/skew_$$late && \
	  $(COMPARE) $(OVERLOAD_RUNS)/typical_over_0.8/wave.txt \
	    $(RECORDED_OUT)/skew_$$late/spec/skew/typical/wave.txt --name skew_$$late || status=1; \
	done; exit $$status

# the references are the same benches at typical in the sign-off run
# the function bench also prints its power over the power bench's window
recorded-vddd: build
	$(SIGNOFF) sim $(CONFIG) power function --corner typical --at vddd=1.14 --out $(RECORDED_OUT)/vddd

recorded-slow-hot: build
	$(SIGNOFF) sim $(CONFIG) function --corner slow_cold --at temp=85 --out $(RECORDED_OUT)/slow_hot
