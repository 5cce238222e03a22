eisfir ladder tone probe: both ladders with vg and dump held at vcm, codes replayed, stopband tones
.include $ROOT/build/vectors/stopband.inc

* source = 100k is the divider, a small value stands for a stiff source
.param source = 100k
.param vcm = 0.6
.param t_frame = 11.303u
.param window = 20u
.param full = {0.125 / 3 * (1 + source / 50k)}
.param twopi = 6.283185307

vdda vdda 0 pwl(0 0 50n 0 200n {vdd})
rsource emf vin {source}
xwire_vin vin 0 cparasitic c=60f

* bench sources hold vg and dump, and the current into vga is the window charge
vvga vga 0 {vcm}

* the simulator integrates that current itself, because the switches' charge spikes are
* too sharp to integrate afterwards from the saved points. the node starts at 0 V and stays
* under a volt, so that rshunt takes no charge from it.
fcharge 0 charge vvga 1
ccharge charge 0 100p
.ic v(charge) = 0
vdumpa dumpa 0 {vcm}
vvgb vgb 0 {vcm}
vdumpb dumpb 0 {vcm}
xladder_a vin vga dumpa ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 vdda 0 eisfir_ladder
xladder_b vin vgb dumpb cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0 vdda 0 eisfir_ladder

* the stopband bench's stimulus, scaled so that vin swings the same 41.7 mV
bemf emf 0 v = {vcm} + full * (
+ (u(time - t_frame - 2 * window) - u(time - t_frame - 3 * window)) * sin(twopi * 10k * (time - t_frame - 2 * window))
+ + (u(time - t_frame - 3 * window) - u(time - t_frame - 4 * window)) * cos(twopi * 10k * (time - t_frame - 3 * window))
+ + (u(time - t_frame - 4 * window) - u(time - t_frame - 5 * window)) * sin(twopi * 100k * (time - t_frame - 4 * window))
+ + (u(time - t_frame - 5 * window) - u(time - t_frame - 6 * window)) * cos(twopi * 100k * (time - t_frame - 5 * window))
+ + (u(time - t_frame - 6 * window) - u(time - t_frame - 7 * window)) * sin(twopi * 300k * (time - t_frame - 6 * window))
+ + (u(time - t_frame - 7 * window) - u(time - t_frame - 8 * window)) * cos(twopi * 300k * (time - t_frame - 7 * window))
+ + (u(time - t_frame - 8 * window) - u(time - t_frame - 9 * window)) * sin(twopi * 1.5meg * (time - t_frame - 8 * window))
+ + (u(time - t_frame - 9 * window) - u(time - t_frame - 10 * window)) * cos(twopi * 1.5meg * (time - t_frame - 9 * window)))

.control
save vin emf charge inta0
tran 20n 231.8u
rusage all
set wr_singlescale
set wr_vecnames
wrdata wave.txt vin emf charge inta0
.endc
.end
