Whole-macro operating point
===========================

The first function run stopped before its first time point: gmin stepping and source stepping both failed, and the transient's operating point was never found. At time zero the sequencer's bridges hold every control low, so pd is released, every int switch is open and each amplifier runs open loop with vg held only by its gates and the shunt conductance.

The benches now raise vdda from 0 V between 50 ns and 200 ns. The operating point is taken with every block unpowered, and the sequencer asserts pd in reset at the first clock edge (100 ns), well before en rises. The start-up of the bias from a supply ramp is covered separately by the startup bench.
