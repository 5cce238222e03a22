eisfir stopband: full-scale tones switched at path A's window edges, sine and cosine phase
.include macro.inc
.include $ROOT/build/vectors/stopband.inc

* path A's first window opens on the clock edge that starts the first frame
.param t_frame = 11.303u
.param window = 20u
.param full = 0.125
.param twopi = 6.283185307

* zero input on path A's windows 0 to 2, which covers path B's windows 0 and 1, then each tone
* as sine on bank 1 and cosine on bank 0
bemf emf 0 v = 0.6 + full * (
+ (u(time - t_frame - 3 * window) - u(time - t_frame - 4 * window)) * sin(twopi * 10k * (time - t_frame - 3 * window))
+ + (u(time - t_frame - 4 * window) - u(time - t_frame - 5 * window)) * cos(twopi * 10k * (time - t_frame - 4 * window))
+ + (u(time - t_frame - 5 * window) - u(time - t_frame - 6 * window)) * sin(twopi * 100k * (time - t_frame - 5 * window))
+ + (u(time - t_frame - 6 * window) - u(time - t_frame - 7 * window)) * cos(twopi * 100k * (time - t_frame - 6 * window))
+ + (u(time - t_frame - 7 * window) - u(time - t_frame - 8 * window)) * sin(twopi * 300k * (time - t_frame - 7 * window))
+ + (u(time - t_frame - 8 * window) - u(time - t_frame - 9 * window)) * cos(twopi * 300k * (time - t_frame - 8 * window))
+ + (u(time - t_frame - 9 * window) - u(time - t_frame - 10 * window)) * sin(twopi * 1.5meg * (time - t_frame - 9 * window))
+ + (u(time - t_frame - 10 * window) - u(time - t_frame - 11 * window)) * cos(twopi * 1.5meg * (time - t_frame - 10 * window)))

* the run ends 100 ns after the strobe of path A's window 10 falls
.control
save out vcm sample sid1 sid0 emf inta0
tran 100n 232.4u
rusage all
set wr_singlescale
set wr_vecnames
wrdata wave.txt out vcm sample sid1 sid0 emf inta0
.endc
.end
