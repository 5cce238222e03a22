Mirror ratios set by device width
=================================

The first amplifier drew its tail and output-stage currents from single wide devices (24 um and 32 um against an 8 um reference). The tail carried 5 uA and the output stage 8 uA instead of 3 uA and 4 uA, because the lv NMOS model's current density at a fixed gate voltage rises steeply with width: at L = 2 um it is three times higher at 32 um than at 1 um. The lv PMOS loses most of its current above about 16 um in the same model.

Every ratio in the bias and the amplifier is now made of separate instances of one unit device (2 um by 4 um for the amplifier's NMOS mirrors, 10 um by 2 um in the bias core, 4 um wide PMOS units), and no single device is wider than 10 um. This also gave the beta multiplier its intended K of 4, which had been about 1.5 times larger with one wide device.

The figures here are from schematic simulations made while the block was designed, in its deck under benches/ or in scratch decks, and were not rerun on the final design.
