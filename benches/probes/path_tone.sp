eisfir path tone probe: the stopband stimulus with path A's vg, oa and vin saved
.include ../macro.inc
.include $ROOT/build/vectors/stopband.inc

* the stopband bench's windows at 10 kHz and 1.5 MHz only, to keep the record short.
* bank 0 takes its zero-input reference from the last window, because the first
* follows the wake-up with no code change at its start.
.param t_frame = 11.303u
.param window = 20u
.param full = 0.125
.param twopi = 6.283185307

bemf emf 0 v = 0.6 + full * (
+ (u(time - t_frame - 2 * window) - u(time - t_frame - 3 * window)) * sin(twopi * 10k * (time - t_frame - 2 * window))
+ + (u(time - t_frame - 3 * window) - u(time - t_frame - 4 * window)) * cos(twopi * 10k * (time - t_frame - 3 * window))
+ + (u(time - t_frame - 4 * window) - u(time - t_frame - 5 * window)) * sin(twopi * 1.5meg * (time - t_frame - 4 * window))
+ + (u(time - t_frame - 5 * window) - u(time - t_frame - 6 * window)) * cos(twopi * 1.5meg * (time - t_frame - 5 * window)))

.control
save out sample sid1 sid0 inta0 vin vcm xcore.xpath_a.vg xcore.xpath_a.oa ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
tran 100n 152.5u
rusage all
set wr_singlescale
set wr_vecnames
wrdata wave.txt out sample sid1 sid0 inta0 vin vcm xcore.xpath_a.vg xcore.xpath_a.oa ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
.endc
.end
