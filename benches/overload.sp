eisfir overload: the input held at over times full scale, then stepped to -80% of full scale
.include macro.inc
.include $ROOT/build/vectors/image.inc

* over = 0.8 is the reference run, the image bench's stimulus without mismatch
.param over = 1.5
.param t_frame = 11.303u
.param t_step = {t_frame + 250 * 200n}
vemf emf 0 pwl(0 {0.6 + 0.125 * over} {t_step} {0.6 + 0.125 * over} {t_step + 10n} 0.5)

.control
save out sample sid1 sid0 vin xcore.xpath_a.oa xcore.xpath_b.oa xcore.xpath_a.vg xcore.xpath_b.vg
tran 100n 114u
rusage all
meas tran oa_a_min min xcore.xpath_a.oa
meas tran oa_b_min min xcore.xpath_b.oa
meas tran vg_a_max max xcore.xpath_a.vg
meas tran vg_b_max max xcore.xpath_b.vg
print oa_a_min oa_b_min vg_a_max vg_b_max
set wr_singlescale
set wr_vecnames
wrdata wave.txt out sample sid1 sid0
.endc
.end
