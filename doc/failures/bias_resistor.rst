Beta multiplier resistor
========================

With R_B at 47 kohm the beta multiplier delivered 1.7 uA per branch instead of about 1 uA. Part of the excess came from the wide K device (see the note on mirror ratios), and with four separate units the 47 kohm core still ran at 1.2 uA, because at this current the core devices are in moderate inversion and the voltage across R_B is about 55 mV rather than the weak-inversion value of UT ln 4.

R_B is now 54 kohm (rppd 0.5 um by 104 um), which gives 1.0 uA at typical and keeps the total bias current near 4 uA.

The figures here are from schematic simulations made while the block was designed, in its deck under benches/ or in scratch decks, and were not rerun on the final design.
