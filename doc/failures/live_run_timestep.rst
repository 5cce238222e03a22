Timestep failure in the live function run
=========================================

The first whole sign-off stopped the function run at fast_hot at 32.5 us with a timestep of 1.25e-19 s and trouble at vcm. That is the edge of n = 106, where path A's bank 0 ends its first valid read and starts its reset, so the vg plate swings back to vcm through its bootstrapped switch while the ladder codes change. The same edge passed at the other corners, in the wakeup run at fast_hot (DC input) and in the replayed stopband run, so the failure depends on the plate voltage at that instant.

In a 33 us rerun of that deck, raising itl4 to 100, raising gmin and dropping KLU each failed at the same point, while gear with trtol left at 1, trapezoidal integration, and looser absolute tolerances (abstol 10 pA, vntol 10 uV, chgtol 0.1 fC) each passed it. The looser tolerances were then tried in a whole sign-off. The function run failed the same way at typical (11.7 us, the first read) and at slow_cold (122.5 us, a bank reset), and the wakeup run at slow_cold settled one frame later (71.75 us against 31.75 us). They were taken out again, and the simulator options stay at reltol 1e-4 with gear.

Cause
-----

Saved nodes of path A's bank 0 switches around the failing edge showed that when the read switch opens (32.504 us) its boot capacitor's top plate fell from 1.82 V to 0.81 V, 0.51 V below vdda, for about 0.8 ns. The PMOS wells on the top plate were forward-biased against the recharge device's source at vdda and the supply drew a 1.15 mA spike. A deck that stopped at 32.52 us passed the same edge, so the run fails through the step sequence in a stiff junction rather than at a hard discontinuity. The mechanism in the switch and the attempt to mend it are described in the note on the bootstrapped switch top plate.

The other candidates were probed on the bank testbench's stimulus at fast_hot (``benches/probes/bank_edges.sp``) with the redesigned switch and with the first one:

- The read switch's top plate fell to 0.507 V below vdda with the first switch, which reproduces the fall seen in the function run outside the macro. With the redesigned switch the least margin was -0.019 V.
- No node of the switch floats between the break-before-make edges. With the redesigned switch the read switch's gate is at 3.4 mV when the reset's gate passes 0.9 V, 0.47 ns after the read's gate passed 0.3 V. Its bottom plate is then at 0.34 V and still falling through the long ground device, and its top plate is held at 1.31 V by the recharge device. Every internal node has a driven path in both static states.
- The reset does not dump the plate's charge onto vcm. vcm behind the testbench's 100 ohm moves by less than 20 uV over the edge with either switch, and the reference current stays under 0.11 uA.
- The reset control s0 dips to -0.183 V with either switch, through the gate-drain capacitance of the NOR. That forward-biases no junction far enough to conduct, so it was left as it is.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Switch
     - Change
     - function at fast_hot
   * - first switch
     - none
     - stops at 32.5 us with a 1.25e-19 s timestep
   * - lift latch, gate discharge through a cascode into a sink pulled down after late, bottom plate grounded last, 150 fF boot capacitor
     - tolerances unchanged
     - ran 36 minutes of wall time without the timestep failure, then stopped to free a core for the next version, so no figures
   * - as above, with the kick capacitor on hold and the delay capacitor on late
     - tolerances unchanged
     - no timestep failure, but the run had not finished when the bench's 50-minute limit ended it. At the typical run's rate the failing edge at 32.5 us comes after about 7 minutes.

The same version at typical (schematic, sequencer live) gave sndr_db 66.99, gain 1.509 and 2938 s of CPU (2.62 s and 88.8 time points a clock) on a machine shared with other runs. It was then withdrawn, because it stopped the whole-macro runs at power-up at slow_cold with the same 1.25e-19 s timestep at vcm (see the note on the top plate of the bootstrapped switch). The macro keeps the first switch, and the function row stays open at fast_hot.
