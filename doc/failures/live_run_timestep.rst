Timestep failure in the live function run
=========================================

The first whole sign-off stopped the function run at fast_hot at 32.5 us with a timestep of 1.25e-19 s and trouble at vcm. That is the edge of n = 106, where path A's bank 0 ends its first valid read and starts its reset, so the vg plate swings back to vcm through its bootstrapped switch while the ladder codes change. The same edge passed at the other corners, in the wakeup run at fast_hot (DC input) and in the replayed stopband run, so the failure depends on the plate voltage at that instant rather than on the circuit.

Raising itl4 to 100, raising gmin and dropping KLU each failed at the same point. Gear with trtol left at 1, trapezoidal integration, and looser absolute tolerances each passed. The live decks now use abstol 10 pA, vntol 10 uV and chgtol 0.1 fC, which are about 1e-5 of the ladder current and of the output swing, and which also cut the time points of the live run by about a third. The replayed decks keep the defaults of the sign-off configuration.
