Ladder switch leakage read as INL
=================================

The first ladder deck took INL from the current into vg at a single input level (vcm + 41.7 mV).
At fast_hot it reported 2.1 LSB, with the largest steps at the major carries. The cause is gate
tunnelling of the on NMOS in each transmission gate and in the series dummies (about 0.29 nA for
6 um by 0.3 um at 0.72 V of gate drive). Each leg adds its own share to vg when it is steered
there, so the error follows the number of set bits rather than the code.

This current does not depend on the input, so with a fixed window it integrates to an offset and
does not change the filter. The deck now sweeps every code at vcm + 41.7 mV and at vcm - 41.7 mV
and takes linearity from the difference (0.04 LSB at fast_hot). The leakage is printed on its own
as leak_lsb (3.6 LSB at fast_hot). A PMOS-heavy gate (NMOS 3 um, PMOS 12 um) halved the leakage
but raised INL at slow_cold to 1.3 LSB, because the series dummies then follow the node voltage,
so the balanced 6 um gate was kept.
