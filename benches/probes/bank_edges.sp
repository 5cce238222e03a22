eisfir probe: bootstrapped switch nodes at the read to reset edge of bank 0, fast_hot
* run from the project root as ngspice -b benches/probes/bank_edges.sp
.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
.endc
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.option reltol=1e-4 method=gear rshunt=1e12
.temp 85
.param vdd=1.32
.param vddd=1.32
.include spice/eisfir_bank.spice
.include spice/eisfir_bootsw.spice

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
save v(vcm) v(vdda) v(out) v(xbank.vgp0) v(xbank.s0) v(xbank.r0) i(vref) i(vdda)
+ v(xbank.xread0.gate) v(xbank.xread0.top) v(xbank.xread0.bot) v(xbank.xread0.pg)
+ v(xbank.xreset0.gate) v(xbank.xreset0.top) v(xbank.xreset0.bot) v(xbank.xreset0.pg)
tran 0.5n 5.6u

* read opens at 5.2 us, the reset closes after the slow s0 rise
meas tran read_off when v(xbank.xread0.gate)=0.3 fall=last from=5.1u to=5.4u
meas tran reset_on when v(xbank.xreset0.gate)=0.9 rise=1 from=5.1u to=5.6u
meas tran s0_min min v(xbank.s0) from=5.1u to=5.6u
meas tran r0_min min v(xbank.r0) from=5.1u to=5.6u
meas tran vcm_low min v(vcm) from=5.1u to=5.6u
meas tran vcm_high max v(vcm) from=5.1u to=5.6u
meas tran iref_peak max i(vref) from=5.1u to=5.6u
meas tran isupply_peak min i(vdda) from=5.1u to=5.6u

* margins of both top plates over the edge, and the open read switch's nodes when the
* reset closes
let read_top = v(xbank.xread0.top) - v(vdda)
let reset_top = v(xbank.xreset0.top) - v(vdda)
meas tran read_top_min min read_top from=5.1u to=5.6u
meas tran reset_top_min min reset_top from=5.1u to=5.6u
meas tran read_gate_at_reset find v(xbank.xread0.gate) at=$&reset_on
meas tran read_bot_at_reset find v(xbank.xread0.bot) at=$&reset_on
meas tran read_top_at_reset find v(xbank.xread0.top) at=$&reset_on
let gap_ns = (reset_on - read_off)*1e9
print gap_ns s0_min r0_min vcm_low vcm_high iref_peak isupply_peak read_top_min reset_top_min
print read_gate_at_reset read_bot_at_reset read_top_at_reset
.endc
.end
