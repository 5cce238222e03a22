eisfir power: analog supply averaged over one frame of continuous sampling
.include macro.inc
.include $ROOT/build/vectors/power.inc

vemf emf 0 sin(0.6 0.1 10k)

* one frame from n = 2 of the first frame (11.7 us) to n = 2 of the second
.control
save vdda#branch vdda
tran 100n 52.4u
rusage all
meas tran supply_avg avg i(vdda) from=11.7u to=51.7u
meas tran supply_v avg v(vdda) from=11.7u to=51.7u
let active_uw = -supply_avg * supply_v * 1e6
let active_ua = -supply_avg * 1e6
print active_uw active_ua
.endc
.end
