eisfir wakeup: from OFF at +80% and then at -80% of full scale, en dropped mid-window between
.include macro.inc
.include seq_live.inc

vclk clk 0 pulse(0 {vddd} 100n 2n 2n 98n 200n)
vrst rst_n 0 pwl(0 0 0.35u 0 0.352u {vddd})
vcont cont 0 {vddd}

* each wake lasts until the bank of its first sample has been read twice
* en falls in the middle of a window and rises 2 us later with the input reversed
ven en 0 pwl(0 0 0.55u 0 0.552u {vddd} 74.55u {vddd} 74.552u 0 76.55u 0 76.552u {vddd})
vemf emf 0 pwl(0 0.7 74.55u 0.7 74.56u 0.5)

.control
save out sample sid1 sid0 en
tran 100n 150u
rusage all
set wr_singlescale
set wr_vecnames
wrdata wave.txt out sample sid1 sid0 en
.endc
.end
