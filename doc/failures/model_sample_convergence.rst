Model samples whose operating points did not converge
=====================================================

In the clean-clone CI run of commit 21d9ea3 two of the model bench's 48 mismatch samples gave no value. At fast_hot sample 7 an AC operating point of the characterisation failed (gmin and source stepping failed, and the transient operating point stopped with a timestep too small), after the amplifier's nulling resistor in path B was driven past its model's voltage range in the Newton iterations. At slow_cold sample 11 gmin and source stepping failed at most codes, each operating point fell back to a transient one, and the session ran past the bench's 10 minutes after 44 of its 56 codes. The other 46 samples and the three nominal runs converged and met the 40 dB row.

Cause
-----

The characterisation starts every operating point from the node voltages of a first session's operating point. In exactly these two samples that first operating point failed gmin and source stepping too, and ngspice fell back to a transient operating point, which reported success. Its end point is no dc solution, because the 1 MH inductors that close each integrator and hold out at dc were still charging: at fast_hot sample 7 out sat at 0.206 V against vcm at 0.600 V, and each amplifier's output stood 8 to 17 mV off its vg. Every block run of the sample then started from those values. The first session's deck and the characterisation deck draw the same mismatch: the characterisation deck of sample 7 with only an operating point in its control block reproduced the first session's node voltages to within the solver's tolerance wherever the first point was a dc one.

Fix
---

The first session is repeated, each time from the previous one's values, until its operating point is a dc solution without the transient fallback and with out within 1 mV of vcm and each amplifier's output within 1 mV of its vg, at most three times, and the bench fails if none is. At fast_hot sample 7 the second session converged directly. Rerun from their own run folders' header and netlist (``build/work/lead``, outside CI, beside other work), fast_hot sample 7 gave 44.71 dB (worst at 2.09 MHz) and slow_cold sample 11 gave 45.39 dB (worst at 143 kHz) against 40 dB, without a gmin step or transient fallback in their characterisation, in 141 and 150 s of CPU. The other 46 samples' first sessions were dc solutions already, so their runs are unchanged.
