Timestep failure in the live function run
=========================================

The first whole sign-off stopped the function run at fast_hot at 32.5 us with a timestep of 1.25e-19 s and trouble at vcm. That is the edge of n = 106, where path A's bank 0 ends its first valid read and starts its reset, so the vg plate swings back to vcm through its bootstrapped switch while the ladder codes change. The same edge passed at the other corners, in the wakeup run at fast_hot (DC input) and in the replayed stopband run, so the failure depends on the plate voltage at that instant.

In a 33 us rerun of that deck, raising itl4 to 100, raising gmin and dropping KLU each failed at the same point, while gear with trtol left at 1, trapezoidal integration, and looser absolute tolerances (abstol 10 pA, vntol 10 uV, chgtol 0.1 fC) each passed it. The looser tolerances were then tried in a whole sign-off. The function run failed the same way at typical (11.7 us, the first read) and at slow_cold (122.5 us, a bank reset), and the wakeup run at slow_cold settled one frame later (71.75 us against 31.75 us). They were taken out again.

The failure is not fixed. The function row stays open at fast_hot in ``signoff/pending``, and the next step is to find which device's charge is discontinuous at a bootstrapped switch edge on vcm rather than to tune the simulator until the run passes.
