eisfir function: 10 kHz at 80% of full scale, 20 samples, sequencer live
.include macro.inc
.include seq_live.inc

* controls at the sequencer's supply, 2 ns edges
vclk clk 0 pulse(0 {vddd} 100n 2n 2n 98n 200n)
vrst rst_n 0 pwl(0 0 0.35u 0 0.352u {vddd})
ven en 0 pwl(0 0 0.55u 0 0.552u {vddd})
vcont cont 0 {vddd}

* 80% of the 0.125 V full-scale EMF
vemf emf 0 sin(0.6 0.1 10k)

.control
save out sample sid1 sid0 en vdda#branch vdda
tran 100n 224u
rusage all

* analog supply over one frame, the power bench's window, so each corner prints its power too
meas tran supply_avg avg i(vdda) from=11.7u to=51.7u
meas tran supply_v avg v(vdda) from=11.7u to=51.7u
let active_uw = -supply_avg * supply_v * 1e6
print active_uw

set wr_singlescale
set wr_vecnames
wrdata wave.txt out sample sid1 sid0 en
.endc
.end
