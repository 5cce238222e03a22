eisfir skew: the image bench's stimulus with every other control bit late
.include macro.inc
.include $ROOT/build/vectors/skew.inc

.param t_frame = 11.303u
.param t_step = {t_frame + 250 * 200n}
vemf emf 0 pwl(0 0.7 {t_step} 0.7 {t_step + 10n} 0.5)

.control
save out sample sid1 sid0
tran 100n 114u
rusage all
set wr_singlescale
set wr_vecnames
wrdata wave.txt out sample sid1 sid0
.endc
.end
