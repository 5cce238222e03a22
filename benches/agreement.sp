eisfir agreement: 10 kHz and 100 kHz tones switched at path A's window edges, sine and cosine phase
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include macro.inc
.include $ROOT/build/vectors/agreement.inc

* path A's first window opens on the clock edge that starts the first frame
.param t_frame = 11.303u
.param window = 20u
.param full = 0.125
.param twopi = 6.283185307

* zero input on path A's windows 0 to 2, then each tone as sine on bank 1 and cosine on bank 0,
* as in the stopband deck
bemf emf 0 v = 0.6 + full * (
+ (u(time - t_frame - 3 * window) - u(time - t_frame - 4 * window)) * sin(twopi * 10k * (time - t_frame - 3 * window))
+ + (u(time - t_frame - 4 * window) - u(time - t_frame - 5 * window)) * cos(twopi * 10k * (time - t_frame - 4 * window))
+ + (u(time - t_frame - 5 * window) - u(time - t_frame - 6 * window)) * sin(twopi * 100k * (time - t_frame - 5 * window))
+ + (u(time - t_frame - 6 * window) - u(time - t_frame - 7 * window)) * cos(twopi * 100k * (time - t_frame - 6 * window)))

* the run ends 100 ns after the strobe of path A's window 6 falls
.control
set num_threads=1
save out vcm sample sid1 sid0 emf inta0
tran 100n 152.4u
rusage all
set wr_singlescale
set wr_vecnames
wrdata wave.txt out vcm sample sid1 sid0 emf inta0
.endc
.end
