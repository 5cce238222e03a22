eisfir vg probe: path A's virtual ground and vin through one window at a DC input
.include ../macro.inc
.include $ROOT/build/vectors/image.inc

* input as a share of the 0.125 V full-scale EMF
.param level = 0.8
vemf emf 0 {0.6 + 0.125 * level}

* path A's first window runs from 11.3 us to its swap at 31.3 us
.control
save vin vcm xcore.xpath_a.vg xcore.xpath_a.oa inta1 inta0 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
tran 100n 31.8u
rusage all
set wr_singlescale
set wr_vecnames
wrdata wave.txt vin vcm xcore.xpath_a.vg xcore.xpath_a.oa inta1 inta0 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
.endc
.end
