eisfir powerdown: analog supply with en held low
.include macro.inc
.include $ROOT/build/vectors/powerdown.inc

vemf emf 0 0.7

.control
save vdda#branch
tran 100n 30u
rusage all
meas tran supply_avg avg i(vdda) from=10u to=30u
let current_na = -supply_avg * 1e9
print current_na
.endc
.end
