First sample after a wake
=========================

The function bench printed 57.6 dB SNDR at typical, against 76.5 dB from its third sample on, because the first sample of each path after the wake was 0.44 mV (path A) and 0.30 mV (path B) low against the fitted tone. At DC inputs the first window of each path came out 0.48 to 0.58 mV below the second at both +80% and -80% of full scale, so the error did not follow the input or the previous window's level.

Cause
-----

The first window of each path integrates on bank 0, which the sequencer reset in the first four clocks of WAKE. In the benches pd falls 1.1 us after the supply has risen, while the reference still brings vcm up through its 1 us time constant (the benches held vcm at 0.6 V from time zero until the note on the transient tolerance), and the reset left bank 0's floating plates at the vcm of that moment (0.517 V). When the bank joined vg 10 or 20 us later, its vg plate was 105 mV below vcm instead of the usual 19 mV, and its 0.15 pF of wiring and switches took about 13 fC from the integrating capacitor. Path A's first swap also lacked the 38 to 0 code edge that every later swap has, worth another 0.06 to 0.10 mV.

Fix
---

The fix below was made and run at typical, then withdrawn, because with its vectors the power bench at typical and the stopband bench at slow_cold stopped with 1.25e-19 s timesteps at bank reset edges (the solver failure of the note on the transient tolerance), and the replayed benches could not all be rerun in time. The sequencer is as before, and the fix is listed in ``signoff/pending``.

With the fix, WAKE resets bank 0 of each path a second time in its clocks 42 to 45 and gives path A the code table[99] in its last clock. The first valid strobe stays at 31.75 us. With the fix the function bench gives 75.29 dB at typical (76.50 dB from the third sample on), the first samples depart from the fitted tone by -0.026 and +0.040 mV, and the first samples of the wakeup bench use 0.9% (first wake) and 2.8% (second wake) of the 0.5% bound at typical, against 58.6% and 9.5% before. These are schematic runs with the extracted ladder, at typical only. The runs and the figures before and after are in the design note on the first window after a wake.
