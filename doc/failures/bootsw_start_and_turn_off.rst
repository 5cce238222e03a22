Bootstrapped switch start-up and turn-off
=========================================

In the first version the switch never closed at slow_cold. The start device that pulls the gate
of the lift PMOS down to the bottom plate fought a pull-up PMOS of equal width whose gate is still
at 0 V at that moment, and the PMOS won. The pull-up was made weak (0.3 um by 0.5 um) and the start
device 1 um wide, which closes the switch in 0.46 ns at slow_cold.

The gate discharge cascode then saw 1.38 V between drain and source at turn-off (a at vcm + 0.3 V,
typical), because the boosted gate starts near a + vdda while the cascode source is already low.
Grounding the bottom plate first through a delayed discharge path was tried. It left the gate and
the boot capacitor discharging together through the lift PMOS, drove the bottom plate 0.2 V below
ground, and with a slow pull-down the off state settled at a wrong level with the gate near
0.58 V. The delay path was removed. Instead the boot capacitor was reduced from 150 fF to 74 fF,
which lowers the boost to about 0.8 vdda and brings the turn-off stress to 1.29 V at typical and
1.40 V at fast_hot. At slow_cold it is still 1.25 V against 1.18 V, on the cascode and only during
turn-off with a at vcm + 0.3 V.

The figures here are from schematic simulations made while the block was designed, in its deck under benches/ or in scratch decks, and were not rerun on the final design.
