eisfir startup: bias with both amplifier loads, from enable and from 1 us and 1 ms supply ramps

* mode 0 releases pd with the supply up, modes 1 and 2 ramp the supply with pd low
.param mode = 0
.param t_event = 10u
.param t_ramp = {mode == 2 ? 1m : 1u}
.param v_start = {mode == 0 ? vdd : 0}
.param pd_start = {vddd * (mode == 0 ? 1 : 0)}

vsupply vdda 0 pwl(0 {v_start} {t_event} {v_start} {t_event + t_ramp} {vdd})
vpd pd 0 pwl(0 {pd_start} {t_event} {pd_start} {t_event + 1n} 0)

vbias_meter vdda vdda_bias 0
xbias vdda_bias 0 pd ib_a ib_b eisfir_bias

* common mode
.include reference.inc
xreference vdda vcm bench_reference

* amplifiers in unity gain at the common mode
va_meter ib_a ib_a_ota 0
vb_meter ib_b ib_b_ota 0
xota_a vcm out_a out_a ib_a_ota pd vdda 0 eisfir_ota
xota_b vcm out_b out_b ib_b_ota pd vdda 0 eisfir_ota
cload_a out_a 0 1p
cload_b out_b 0 1p

* a few nodes are held by junction leakage alone at -40 C, which stalls the operating point
.option rshunt=1e12
.save i(vsupply) i(vbias_meter) i(va_meter) i(vb_meter) @n.xbias.xsi.nsg13_lv_nmos[ids]

.control
set failed = 0
foreach mode 0 1 2
  alterparam mode = $mode
  reset
  if $mode = 2
    tran 10n 1.04m 0 0.5u
  else
    tran 1n 30u 0 20n
  end

  * settled once the output current stays within 1% and the injector under 1% of it
  let ibias = i(va_meter) + i(vb_meter)
  let inject = @n.xbias.xsi.nsg13_lv_nmos[ids]
  let n = length(ibias)
  let ifinal = ibias[n - 1]
  let error = abs(ibias - ifinal) / abs(ifinal)
  let share = abs(inject) / (abs(ibias) + 1e-12)
  let t_error = vecmax((error gt 0.01) * time)
  let t_share = vecmax((share gt 0.01) * time)
  let settle = t_error
  if t_share > settle
    let settle = t_share
  end
  if ifinal < 1e-6
    set failed = 1
  end
  if share[n - 1] > 0.01
    set failed = 1
  end

  if $mode = 0
    meas tran supply_off avg i(vsupply) from=2u to=9.9u
    meas tran bias_off avg i(vbias_meter) from=2u to=9.9u
    let off = -supply_off * 1e9
    let off_bias = bias_off * 1e9
    set bias_off_value = $&off_bias
    let ibias_supply = i(vbias_meter)
    let bias = ibias_supply[n - 1] * 1e6
    let delay = (settle - 10u) * 1e6
    set off_value = $&off
    set bias_value = $&bias
    set from_en = $&delay
  end
  if $mode = 1
    let delay = (settle - 11u) * 1e6
    set ramp_1us = $&delay
  end
  if $mode = 2
    let delay = (settle - 1.01m) * 1e6
    set ramp_1ms = $&delay
  end
end

setplot const
let off_na = $off_value
let bias_off_na = $bias_off_value
let bias_ua = $bias_value
let from_en_us = $from_en
let ramp_1us_us = $ramp_1us
let ramp_1ms_us = $ramp_1ms

* a current already settled before the ramp ends counts as zero
if ramp_1ms_us < 0
  let ramp_1ms_us = 0
end
let time_us = from_en_us
if ramp_1us_us > time_us
  let time_us = ramp_1us_us
end
if ramp_1ms_us > time_us
  let time_us = ramp_1ms_us
end
if $failed = 1
  let time_us = 1000
end
print time_us from_en_us ramp_1us_us ramp_1ms_us bias_ua off_na bias_off_na
.endc
.end
