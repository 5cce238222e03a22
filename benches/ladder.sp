eisfir ladder linearity and input resistance over 256 codes
.include spice/eisfir_ladder.spice

.param vcm=0.6
.param vnode=0.0417

xladder in vg dump b7 b6 b5 b4 b3 b2 b1 b0 vdda 0 eisfir_ladder
vdda vdda 0 {vdd}
* vg and dump held at vcm, input at the node swing of full scale
bin in 0 v={vcm}+{vnode}*(1 - 2*floor((v(code)+0.01)/256))
vvg vg 0 {vcm}
vdump dump 0 {vcm}

* code bits from the swept code, whose ninth bit flips the input about vcm
vcode code 0 0
bb7 b7 0 v={vddd}*(floor((v(code)+0.01)/128) - 2*floor((v(code)+0.01)/256))
bb6 b6 0 v={vddd}*(floor((v(code)+0.01)/64) - 2*floor((v(code)+0.01)/128))
bb5 b5 0 v={vddd}*(floor((v(code)+0.01)/32) - 2*floor((v(code)+0.01)/64))
bb4 b4 0 v={vddd}*(floor((v(code)+0.01)/16) - 2*floor((v(code)+0.01)/32))
bb3 b3 0 v={vddd}*(floor((v(code)+0.01)/8) - 2*floor((v(code)+0.01)/16))
bb2 x2 0 v={vddd}*(floor((v(code)+0.01)/4) - 2*floor((v(code)+0.01)/8))
bb1 x1 0 v={vddd}*(floor((v(code)+0.01)/2) - 2*floor((v(code)+0.01)/4))
bb0 x0 0 v={vddd}*(floor((v(code)+0.01)/1) - 2*floor((v(code)+0.01)/2))

* three bits toggle each 5 MHz clock in the transient only
vt0 b0 x0 pulse(0 {vddd} 100n 200p 200p 199.8n 400n)
vt1 b1 x1 pulse(0 {vddd} 100n 200p 200p 199.8n 400n)
vt2 b2 x2 pulse(0 {vddd} 100n 200p 200p 199.8n 400n)

.control
set num_threads=1
let vnode = 0.0417
let rnominal = 100e3
dc vcode 0 511 1

* codes at vcm + vnode, then at vcm - vnode. gate leakage of the switches reaches vg whatever
* the input (a few lsb at fast_hot), so linearity is taken from the difference of the two sweeps.
let isweep = i(vvg)
let insweep = -i(bin)
if length(isweep) < 512
  echo "measure failed"
  quit 1
end
let ipos = isweep[0,255]
let ineg = isweep[256,511]
let inpos = insweep[0,255]
let inneg = insweep[256,511]

* signal current and leakage
let ivg = (ipos - ineg)/2
let leak = (ipos + ineg)/2
let lsb = (ivg[255] - ivg[0])/255
if lsb <= 0 or vecmin(inpos - inneg) <= 0
  echo "measure failed"
  quit 1
end
let ramp = vector(256)
let ideal = ivg[0] + lsb*ramp
let inl_lsb = vecmax(abs(ivg - ideal)/lsb)
let steps = ivg[1,255] - ivg[0,254]
let dnl_lsb = vecmax(abs(steps/lsb - 1))
let leak_lsb = vecmax(abs(leak - leak[0]))/lsb

* input resistance and gain
let rin = 2*vnode/(inpos - inneg)
let rin_kohm = mean(rin)/1e3
let rin_dev_pct = 100*vecmax(abs(rin/mean(rin) - 1))
let fullscale = vnode/rnominal*255/256
let gain_error_pct = 100*(ivg[255]/fullscale - 1)

* driver power
tran 1n 2.1u
meas tran idd avg i(vdda) from=0.1u to=2.1u
if length(idd) < 1 or idd >= 0
  echo "measure failed"
  quit 1
end
let driver_uw = -idd*v(vdda)[0]*1e6
print driver_uw
setplot dc1
print inl_lsb dnl_lsb leak_lsb rin_dev_pct rin_kohm gain_error_pct
.endc
.end
