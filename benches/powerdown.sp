eisfir powerdown: analog supply with en held low
.include macro.inc
.include $ROOT/build/vectors/powerdown.inc

vemf emf 0 0.7

.tran 100n 30u
.meas tran supply_avg avg i(vdda) from=10u to=30u
.meas tran current_na param='-supply_avg * 1e9'
.end
