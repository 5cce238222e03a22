eisfir image: four path-and-bank gains from one frame at +80% and one at -80% of full scale
.include macro.inc
.include $ROOT/build/vectors/image.inc

* mismatch on
.param mc_mm_switch = 1

* the step falls at n = 250, where path B's bank 0 opens its second window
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
