Operating point at slow_cold
============================

At slow_cold the first stability run returned an output of 0.60 V where 0.33 V was asked for. The operating point had not converged (gmin and source stepping both failed), and ngspice carried on from the last iterate. A few nodes of the ladder and of the parked devices are held only by junction leakage at -40 C, which leaves the matrix nearly singular.

The stability, start-up and amplifier benches set ``rshunt=1e12``, which adds 1 pA/V to every node and converges at every corner. Benches should print the operating point they test (the stability bench echoes the output level of each case), so that a silent fallback is seen.
