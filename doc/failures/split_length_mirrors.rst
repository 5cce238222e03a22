Split-length current mirrors
============================

The lv NMOS has a low intrinsic gain in weak inversion (gm/gds of about 30 at L = 1 um and 50 at L = 4 um), so the first amplifier reached only 55 dB. Split-length devices (a short, wide device on top of a long one, both on the same gate) raised the output stage gain by 12 dB, but as mirrors they did not copy the reference: the top device's drain voltage moves the bottom device's drain voltage through drain-induced barrier lowering, and the output stage carried 6.3 uA against 4 uA.

The mirrors are now plain 4 um long units. The split-length arrangement is kept in the input pair only, where both sides see the same drain voltage, and together with the long mirrors the amplifier reaches 64 dB at typical.

The figures here are from schematic simulations made while the block was designed, in its deck under benches/ or in scratch decks, and were not rerun on the final design.
