eisfir first window probe: both paths' first and second windows after a wake at a DC input
.include ../macro.inc
.include $ROOT/build/vectors/image.inc

* input as a share of the 0.125 V full-scale EMF
.param level = 0.8
vemf emf 0 {0.6 + 0.125 * level}

* path A's first two windows end at 31.3 and 51.3 us, path B's at 41.3 and 61.3 us
.control
save out sample sid1 sid0 vin vcm xcore.xpath_a.vg xcore.xpath_a.oa xcore.xpath_b.vg xcore.xpath_b.oa inta1 inta0 intb1 intb0
tran 100n 62.6u
rusage all

* out while each of those windows is read
meas tran a_first find v(out) at=32.30u
meas tran b_first find v(out) at=42.30u
meas tran a_second find v(out) at=52.30u
meas tran b_second find v(out) at=62.30u
let a_first_step_mv = (a_first - a_second) * 1e3
let b_first_step_mv = (b_first - b_second) * 1e3
print a_first_step_mv b_first_step_mv

set wr_singlescale
set wr_vecnames
wrdata wave.txt out sample sid1 sid0 vin vcm xcore.xpath_a.vg xcore.xpath_a.oa xcore.xpath_b.vg xcore.xpath_b.oa inta1 inta0 intb1 intb0
.endc
.end
