eisfir bank read ratio, hold droop and offset
.include spice/eisfir_bank.spice

.param vcm=0.6
.param charge=0.2
.param idle=0.28
.param e=0.5n

vdda vdda 0 {vdd}
vvss vssa 0 0

* common mode, vg and the ota output behind their source impedances
vref ref 0 {vcm}
rref ref vcm 100
cref vcm 0 10n
vvg vgsrc 0 {vcm}
rvg vgsrc vg 100
voa oasrc 0 pwl(0 {vcm-charge} 3.05u {vcm-charge} 3.1u {vcm})
roa oasrc oa 100

xbank vg oa vcm out int1 int0 rd1 rd0 rst1 rst0 vdda vssa eisfir_bank

* adc load, and the out reset from a source that stands for the other path's sample
xload out vssa cap_cmim w=25.82u l=25.82u
vidle idle 0 pwl(0 {vcm} 3u {vcm} 3.01u {vcm+idle} 4.1u {vcm+idle} 4.11u {vcm})
xorst idle out orst vdda vssa eisfir_bootsw

* controls: bank 0 charged, held, read and reset, then bank 1 read with no charge.
* the starting bank's int leads each swap by 2 ns of skew.
vrst0 rst0 0 pwl(0 0 0.2u 0 {0.2u+e} {vddd} 1u {vddd} {1u+e} 0 5.2u 0 {5.2u+e} {vddd} 6u {vddd} {6u+e} 0)
vrst1 rst1 0 pwl(0 0 0.2u 0 {0.2u+e} {vddd} 1u {vddd} {1u+e} 0)
vint0 int0 0 pwl(0 0 1u 0 {1u+e} {vddd} 3u {vddd} {3u+e} 0 6.198u 0 {6.198u+e} {vddd})
vint1 int1 0 pwl(0 0 2.998u 0 {2.998u+e} {vddd} 6.2u {vddd} {6.2u+e} 0)
vorst orst 0 pwl(0 0 3.02u 0 {3.02u+e} {vddd} 4.3u {vddd} {4.3u+e} 0 6.3u 0 {6.3u+e} {vddd} 6.5u {vddd} {6.5u+e} 0)
vrd0 rd0 0 pwl(0 0 4.4u 0 {4.4u+e} {vddd} 5.2u {vddd} {5.2u+e} 0)
vrd1 rd1 0 pwl(0 0 6.6u 0 {6.6u+e} {vddd} 7.4u {vddd} {7.4u+e} 0)

.control
set num_threads=1
let charge = 0.2
tran 0.5n 7.5u

* hold droop over 1 us
meas tran held_start find v(xbank.vgp0) at=3.1u
meas tran held_start_oa find v(xbank.oap0) at=3.1u
meas tran held_end find v(xbank.vgp0) at=4.1u
meas tran held_end_oa find v(xbank.oap0) at=4.1u

* reads
meas tran out_charged find v(out) at=5.15u
meas tran out_empty find v(out) at=7.35u
meas tran common find v(vcm) at=7.35u

if length(held_start) < 1 or length(held_end) < 1 or length(held_start_oa) < 1 or length(held_end_oa) < 1 or length(out_charged) < 1 or length(out_empty) < 1 or length(common) < 1
  echo "measure failed"
  quit 1
end
let held_start = held_start - held_start_oa
let held_end = held_end - held_end_oa
if abs(held_start) < 0.1
  echo "measure failed"
  quit 1
end
let droop_pct = 100*abs(held_end - held_start)/abs(held_start)
let read_ratio = (out_charged - out_empty)/charge
let offset_mv = 1000*(out_empty - common)
print read_ratio droop_pct offset_mv
.endc
.end
