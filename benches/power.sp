eisfir power: analog supply averaged over one frame of continuous sampling
.include macro.inc
.include $ROOT/build/vectors/power.inc

.param t_frame = 11.303u
vemf emf 0 sin(0.6 0.1 10k)

.tran 100n {t_frame + 41u}
.meas tran supply_avg avg i(vdda) from={t_frame + 0.5u} to={t_frame + 40.5u}
.meas tran active_uw param='-supply_avg * vdd * 1e6'
.meas tran active_ua param='-supply_avg * 1e6'
.end
