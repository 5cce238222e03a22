Transient tolerance and the simulation budget
=============================================

CI is held to 12,000 s of CPU. At reltol 1e-4 with gear integration the whole-macro runs take 56 to 93 time points and 1.7 to 2.8 s of analysis time a 5 MHz clock (ngspice's own timing, by the clock on the wall, on a shared machine), sign-off simulates about 13,000 clocks, and the clean-clone CI run took 28,033 s of CPU, more than twice its budget. The only lever large enough is a looser transient tolerance, which was tried three times. Every trial ran the present circuit (schematic blocks, extracted ladder) through ``signoff run signoff/eisfir.toml`` or ``signoff sim`` with only the ``[spice]`` options changed, on this machine with six to twelve runs side by side.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Options
     - power at typical (analysis s a clock, points a clock, uW)
     - Runs that stopped with a 1.25e-19 s timestep
   * - reltol 1e-4, gear (sign-off setting), common mode at 0.6 V from the start
     - 1.82, 56.5, 23.599
     - image sample 6 at 1.30 us (clean-clone CI run of the previous commit)
   * - reltol 1e-3, gear, with a redesigned switch that was later withdrawn (earlier clean-clone CI run)
     - 1.02, 29.5, 23.489 (separate trial with the first switch and the ladder's schematic)
     - stopband, function and wakeup at slow_cold during the supply ramp, image sample 1 and stopband at typical later on
   * - reltol 1e-3, trapezoidal
     - 0.60, 19.8, 23.660
     - stopband at typical (42.5 us) and at slow_cold (3.17 us), before the image runs had finished
   * - reltol 1e-3, gear
     - 0.81, 26.2, 23.599
     - stopband at slow_cold at 0.128 us, during the supply ramp, and image sample 4 at 1.30 us
   * - reltol 1e-3, gear, common mode rising with the supply
     - not run
     - image sample 1 at 42.5 us and sample 2 at 2.24 us, within the first ten minutes

Except in the last row the common mode stood at 0.6 V from the start. The trapezoidal run at slow_cold rang before it stopped. From 2.9 us on, the saved gate of every reset switch alternated between -2.4 mV and +2.4 mV from one time point to the next, and the amplifier outputs jumped by 0.1 to 0.24 V a step. Its power figure is 0.26% above the gear figures, which agree with each other to 1 nW.

No looser setting ran every bench, so sign-off stays at reltol 1e-4 with gear and CI stays over its budget. The comparison of stopband, function and image at both tolerances was not made, because no looser tolerance got that far.

Three smaller levers were tried and dropped:

- A digital clock from an XSPICE d_osc in place of the analog clock and its adc bridge, in a 30 us copy of the function deck at typical (reltol 1e-4). It took 25 time points a clock in place of 58, but 548 s of CPU against 426 s, because each clock event cost more Newton iterations.
- A shunt capacitance on every node (the ngspice option cshunt, 1 fF) did not keep the trapezoidal stopband run at slow_cold going. It stopped at 0.124 us.
- A looser truncation-error factor (trtol) at reltol 1e-4 with gear, in the power deck at typical. With trtol 20 the run stopped at 2.24 us with a 1.25e-19 s timestep. With trtol 50 it ran through with 43% fewer accepted time points (6,749 against 11,822) and gave 23.598 uW against 23.599 uW. It was not carried to the other benches, because the stop at trtol 20 shows that the factor does not keep the runs going, and 43% fewer points in every run would still leave CI near 15,000 s of CPU.

The wake-up record was shortened from 170 us to 150 us, since each wake needs only its first sample and the second read of that bank. That removes 300 clocks from CI, about 2%.

The stop at the wake edge
-------------------------

Image sample 6 at reltol 1e-4 stops at 1.3028 us. At that instant the four bank resets, the out reset and pd change at the WAKE edge, and the failing step comes 0.3 ns into the 1 ns edge of path B's bank 1 reset. It was reproduced from the run's own deck in 16 s and changed one thing at a time:

- Delaying path B's bank 1 reset by 20 ns moved the stop 20 ns later. Delaying pd by 10 ns, advancing it by 10 ns, or delaying either path's other resets or the out reset did not move it.
- abstol 10 pA, vntol 10 uV, chgtol 1 fC, itl4 50, the default sparse solver in place of KLU, reltol 1e-3, a 1 nF or no decoupling capacitor on vcm, and a 1 ohm reference resistance all stopped at the same instant. With vcm driven by an ideal source the run stopped there too, with the trouble reported at vin.
- Leaving out the banks' read switches, their reset switches, or their oa-plate switches to vcm each let the run through the edge.
- Connecting the bootstrapped switch's well switch to the switch's input inverter in place of vdda did not.

At the last accepted time point no node had moved by more than 5 mV since the edge began. ngspice reports the first node in its order that failed the convergence test, which is vcm, and vin when vcm is a source, so the reported node does not name the cause. The device behind the stop was not found.

The same deck with gear integration of first order alone (maxord 1) also ran through the edge, but it was not run further or costed.

With the common mode rising with the supply, as it does from the chip's own reference, the bank plates sit at 0.06 V (oa) and 0.30 V (vg) in power-down instead of 0.63 V and 0.65 V. Sample 6 then ran through the wake edge and to the end of its record in the clean-clone CI run at reltol 1e-4 (63.85 dB). That the common mode fixes the stop is not shown: the gear runs at reltol 1e-3 with the same change stopped elsewhere, and a recorded power run at reltol 1e-4 with vddd 60 mV low stopped at 41.7 us the same way. Runs of this macro can therefore still stop at an edge that a small change in the circuit or stimulus moves, and every such stop is written down where it happens.

What the stops depend on
------------------------

The image sample 6 deck of the previous bench (common mode at 0.6 V from the start) was run again, cut at 3 us, with one change at a time:

- Small changes of the circuit's values left the stop at 1.3028 us: the source resistance 0.1% higher, the vcm decoupling or the ADC load 1% larger, the bias resistor or the amplifier's nulling resistor 1% longer.
- A supply 1% higher let the run through the edge.
- Ideal resistors of the same value in place of the kit's poly resistors let it through, whether all of them, or only the ladder's, only the nulling resistor or only the bias resistor.
- The kit's resistor model, compiled again from its Verilog-A with OpenVAF, stopped at the same instant. It still stopped with its velocity saturation, its plate charges, its thermal capacitance or its contact resistances taken out, or with its switch to a linear resistor set.
- One device added to the deck on a source of its own, sharing no node with the macro, let the run through: a kit NMOS, a kit poly resistor, or a kit poly resistor with every terminal grounded. Two ideal resistors on a source of their own did not.

A device that carries no current and touches no node of the macro can't change the macro's solution, so the stop depends on how ngspice builds and solves the equations (the kit's devices are compiled Verilog-A models with internal nodes of their own), not on a voltage or a device state of the circuit. No circuit mend for it is known. An unconnected device in the benches would only move such stops by chance, so none was added.

The same change was tried on the two recorded runs that stopped. Ideal resistors in the power run with vddd 60 mV low left its stop at 41.7028 us, 0.3 ns into the rising edge of path B's bank 0 read. In the skew run with the even bits late, which had stopped at 71.505 us, 0.4 ns into the rising edge of the out reset, they let the run go to its end. Image sample 6 had stopped 0.3 ns into the edge of path B's bank 1 reset. Every stop seen so far lies in the first half of a control's 1 ns rising edge.

With the common mode from the shared bench reference, the recorded power run with vddd low stopped again at 41.7028 us and the skew run with the even bits late again at 71.5049 us. The same relative skew made by moving the odd bits 2 ns early stopped at 71.5029 us, 0.4 ns into the same out reset edge, which sits 2 ns earlier in that run. The stops therefore follow a particular edge in a particular state of the run, yet an unconnected device moves them. The recorded runs stay incomplete in ``signoff/pending``, and the function bench, which prints its supply power over the power bench's window, gives the vddd-low power figure.
