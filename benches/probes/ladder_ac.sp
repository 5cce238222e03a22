eisfir ladder ac probe: each bit's current into vg against frequency, vg and dump held at vcm
.param vcm = 0.6

vdda vdda 0 {vdd}
vin in 0 dc {vcm} ac 1
vvg vg 0 {vcm}
vdump dump 0 {vcm}
xladder in vg dump b7 b6 b5 b4 b3 b2 b1 b0 vdda 0 eisfir_ladder

* each bit follows its own select source, 0 or 1
vs7 s7 0 0
vs6 s6 0 0
vs5 s5 0 0
vs4 s4 0 0
vs3 s3 0 0
vs2 s2 0 0
vs1 s1 0 0
vs0 s0 0 0
bb7 b7 0 v = {vddd} * v(s7)
bb6 b6 0 v = {vddd} * v(s6)
bb5 b5 0 v = {vddd} * v(s5)
bb4 b4 0 v = {vddd} * v(s4)
bb3 b3 0 v = {vddd} * v(s3)
bb2 b2 0 v = {vddd} * v(s2)
bb1 b1 0 v = {vddd} * v(s1)
bb0 b0 0 v = {vddd} * v(s0)

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 10meg
wrdata ac_none i(vvg)
foreach bit 0 1 2 3 4 5 6 7
  alter vs$bit dc = 1
  ac dec 50 1k 10meg
  wrdata ac_bit_$bit i(vvg)
  alter vs$bit dc = 0
end
.endc
.end
