Integrator loop bandwidth
=========================

With a 0.8 pF Miller capacitor and the 47 kohm nulling resistor, the integrator loop with its ladder, bank and switches crossed unity at 5.58 MHz at typical and 5.25 MHz at slow_cold (stability bench). That is below the 6 MHz needed to keep the vg compression of the ladder current under budget. The bare amplifier had 9.9 MHz into 1.2 pF, because the loop's feedback factor and the series switch and plate loads take the rest.

The Miller capacitor is now 0.6 pF. The loop crosses at 6.1 MHz (slow_cold) to 6.8 MHz (fast_hot) with a phase margin of 61.5 deg at slow_cold and 71 deg at typical. Moving the nulling resistor did not help: 70 kohm lifted the high-frequency gain and left 35 deg at fast_hot, and 35 kohm left 53 deg at slow_cold, so it stays at 47 kohm.
