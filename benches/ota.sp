eisfir ota: open-loop gain, bandwidth and phase, swing at 1% gain loss, supply current on and off

* the load stands for the integrator, 21 pF in series with about 1 pF at vg plus the oa wiring and switches
.param cload = 1.2p
.param pd_on = 0

vsupply vdda 0 {vdd}
vpd pd 0 {vddd * pd_on}
xbias vdda 0 pd ib_a ib_b eisfir_bias

.include reference.inc
xreference vdda vcm bench_reference

* open loop, dc closed through a large inductor, ac driven through a large capacitor
vol_meter vdda vdda_ol 0
xota_ol vcm inn_ol out_ol ib_a pd vdda_ol 0 eisfir_ota
lhold out_ol inn_ol 1g
cdrive drive inn_ol 1
vdrive drive 0 dc 0.6 ac 1
cload_ol out_ol 0 {cload}

* inverting gain of 5, which puts the same output-to-input ratio on the amplifier as the integrator at full scale
vcl_meter vdda vdda_cl 0
xota_cl vcm inn_cl out_cl ib_b pd vdda_cl 0 eisfir_ota
vin in 0 0.6
rin in inn_cl 100k
rfb inn_cl out_cl 500k
cload_cl out_cl 0 {cload}

* a few nodes are held by junction leakage alone at -40 C, which stalls the operating point
.option rshunt=1e12

.control
op
let current = i(vol_meter) * 1e6
set current_value = $&current

* input offset, systematic and from mismatch
* the holding inductor puts the open-loop copy in unity feedback at dc, so out_ol sits one offset from vcm
let offset = (v(out_ol) - v(vcm)) * 1000
set offset_value = $&offset

ac dec 50 1 1g
let gain = -v(out_ol) / v(inn_ol)
let gain_db = db(gain)
let phase = 180 * cph(gain) / pi
let dc = gain_db[0]
set dc_value = $&dc
let gbw = -1
meas ac gbw when gain_db=0 cross=last
let margin = -999
if gbw > 0
  meas ac phase_gbw find phase at=$&gbw
  let margin = 180 + phase_gbw
end
let gbw_mega = gbw / 1e6
set gbw_value = $&gbw_mega
set margin_value = $&margin

* incremental gain against output level, 1 mV steps
dc vin 0.48 0.72 1m
let slope = deriv(v(out_cl))
let center = floor(length(slope) / 2)
let loss = 1 - slope / slope[center]
let level = v(out_cl) - 0.6
let bad_high = (loss gt 0.01) * (level gt 0)
let bad_low = (loss gt 0.01) * (level lt 0)
let swing_high = vecmin(level * bad_high + 1 - bad_high)
let swing_low = vecmin(-level * bad_low + 1 - bad_low)
set high_value = $&swing_high
set low_value = $&swing_low

* power-down current from a transient
alterparam pd_on = 1
reset
* uic: with pd asserted the open-loop amplifier parks its input on vcm while its output rests
* at ground through the holding inductor, and that dc short stalls the operating point
tran 10n 20u uic
meas tran ota_off avg i(vol_meter) from=5u to=20u
meas tran supply_off avg i(vsupply) from=5u to=20u
let off = ota_off * 1e9
let off_total = -supply_off * 1e9
set off_value = $&off
set off_total_value = $&off_total

setplot const
let current_ua = $current_value
let offset_mv = $offset_value
let dc_gain_db = $dc_value
let gbw_mhz = $gbw_value
let phase_margin_deg = $margin_value
let swing_high_mv = $high_value * 1000
let swing_low_mv = $low_value * 1000
let swing_mv = swing_high_mv
if swing_low_mv < swing_mv
  let swing_mv = swing_low_mv
end
let off_na = $off_value
let off_total_na = $off_total_value
print current_ua offset_mv dc_gain_db gbw_mhz phase_margin_deg swing_mv swing_high_mv swing_low_mv off_na off_total_na
.endc
.end
