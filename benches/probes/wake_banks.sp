eisfir wake banks probe: each bank's plates from the wake to the start of its first window
.include ../macro.inc
.include $ROOT/build/vectors/image.inc

* input as a share of the 0.125 V full-scale EMF
.param level = 0.8
vemf emf 0 {0.6 + 0.125 * level}

* bank 0 of each path is reset in the wake, bank 1 in the first frame
* path A's banks start integrating at 11.3 and 31.3 us, path B's at 21.3 and 41.3 us
.control
save vcm pd xcore.xpath_a.vg xcore.xpath_a.oa xcore.xpath_b.vg xcore.xpath_b.oa xcore.xpath_a.xbank.vgp0 xcore.xpath_a.xbank.oap0 xcore.xpath_a.xbank.vgp1 xcore.xpath_a.xbank.oap1 xcore.xpath_b.xbank.vgp0 xcore.xpath_b.xbank.oap0 xcore.xpath_b.xbank.vgp1 xcore.xpath_b.xbank.oap1 rsta0 rsta1 rstb0 rstb1 inta0 inta1 intb0 intb1
tran 100n 41.4u
rusage all

* plate levels against vcm just before each bank first joins vg
meas tran vcm_reset_end find v(vcm) at=2.1u
meas tran vcm_settled find v(vcm) at=11.25u
meas tran a0_vg_plate find v(xcore.xpath_a.xbank.vgp0) at=11.25u
meas tran a1_vg_plate find v(xcore.xpath_a.xbank.vgp1) at=31.25u
meas tran b0_vg_plate find v(xcore.xpath_b.xbank.vgp0) at=21.25u
meas tran b1_vg_plate find v(xcore.xpath_b.xbank.vgp1) at=41.25u
meas tran a0_oa_plate find v(xcore.xpath_a.xbank.oap0) at=11.25u
meas tran a1_oa_plate find v(xcore.xpath_a.xbank.oap1) at=31.25u
let a0_plate_mv = (a0_vg_plate - vcm_settled) * 1e3
let a1_plate_mv = (a1_vg_plate - vcm_settled) * 1e3
let b0_plate_mv = (b0_vg_plate - vcm_settled) * 1e3
let b1_plate_mv = (b1_vg_plate - vcm_settled) * 1e3
let a0_across_mv = (a0_vg_plate - a0_oa_plate) * 1e3
let a1_across_mv = (a1_vg_plate - a1_oa_plate) * 1e3
print vcm_reset_end a0_plate_mv a1_plate_mv b0_plate_mv b1_plate_mv a0_across_mv a1_across_mv

set wr_singlescale
set wr_vecnames
wrdata wave.txt vcm pd xcore.xpath_a.vg xcore.xpath_a.oa xcore.xpath_b.vg xcore.xpath_b.oa xcore.xpath_a.xbank.vgp0 xcore.xpath_a.xbank.oap0 xcore.xpath_a.xbank.vgp1 xcore.xpath_a.xbank.oap1 xcore.xpath_b.xbank.vgp0 xcore.xpath_b.xbank.oap0 xcore.xpath_b.xbank.vgp1 xcore.xpath_b.xbank.oap1 rsta0 rsta1 rstb0 rstb1 inta0 inta1 intb0 intb1
.endc
.end
