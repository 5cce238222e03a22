eisfir bootstrapped switch resistance, stress, turn-on and leakage
.include spice/eisfir_bootsw.spice

.param vcm=0.6
.param drop=0.01

vdda vdda 0 {vdd}
vvss vssa 0 0
von on 0 pulse(0 {vddd} 200n 500p 500p 400n 800n)

* resistance at three levels
xs1 a1 b1 on vdda vssa eisfir_bootsw
xs2 a2 b2 on vdda vssa eisfir_bootsw
xs3 a3 b3 on vdda vssa eisfir_bootsw
va1 a1 0 {vcm-0.3}
vb1 b1 0 {vcm-0.3-drop}
va2 a2 0 {vcm}
vb2 b2 0 {vcm-drop}
va3 a3 0 {vcm+0.3}
vb3 b3 0 {vcm+0.3-drop}

* held open across the full swing
xs4 a4 b4 vssa vdda vssa eisfir_bootsw
va4 a4 0 {vcm+0.3}
vb4 b4 0 {vcm-0.3}

.control
set num_threads=1
let drop = 0.01
tran 0.2n 4u

* resistance at the end of the last closed phase
meas tran i1 find i(vb1) at=3.75u
meas tran i2 find i(vb2) at=3.75u
meas tran i3 find i(vb3) at=3.75u
if length(i1) < 1 or length(i2) < 1 or length(i3) < 1
  echo "measure failed"
  quit 1
end
if i1 <= 0 or i2 <= 0 or i3 <= 0
  echo "measure failed"
  quit 1
end
let ron_low_ohm = drop/i1
let ron_mid_ohm = drop/i2
let ron_high_ohm = drop/i3
let ron_max_ohm = ron_low_ohm
if ron_mid_ohm > ron_max_ohm
  let ron_max_ohm = ron_mid_ohm
end
if ron_high_ohm > ron_max_ohm
  let ron_max_ohm = ron_high_ohm
end

* turn-on, from on at half swing to 90% of the final conductance
let target = 0.9*i2
let half = 0.5*v(vdda)[0]
meas tran tstart when v(on)=$&half rise=1 from=3.39u
meas tran tclosed when i(vb2)=$&target rise=1 from=3.39u
if length(tstart) < 1 or length(tclosed) < 1 or tclosed < tstart
  echo "measure failed"
  quit 1
end
let turn_on_ns = (tclosed - tstart)*1e9

* leakage of the open switch
meas tran ileak avg i(vb4) from=3u to=4u
if length(ileak) < 1
  echo "measure failed"
  quit 1
end
let off_leak_na = ileak*1e9

* largest terminal voltage of any device over the run, and the least top plate less vdda
* after the operating point has settled
let stress_max_v = 0
let top_margin_v = 1
foreach inst 1 2 3 4
  set in = a$inst
  set out = b$inst
  set gate = xs{$inst}.gate
  set top = xs{$inst}.top
  set bot = xs{$inst}.bot
  set pg = xs{$inst}.pg
  set onb = xs{$inst}.onb
  set onp = xs{$inst}.onp
  set well = xs{$inst}.well
  set drain = ( $onb $onb $onp $onp $in $top $bot $in $gate $pg $pg $pg $gate $well $well )
  set control = ( on on $onb $onb $gate $gate $onb $gate $pg $gate $gate $onp vdda $gate vdda )
  set source = ( vssa vdda vssa vdda $out vdda vssa $bot $top $top $bot $bot $onp vdda $top )
  let device = 1
  while device <= 15
    set d = $drain[$&device]
    set g = $control[$&device]
    set s = $source[$&device]
    let worst = vecmax(abs(v($g) - v($s)))
    let stress_max_v = (stress_max_v + worst + abs(worst - stress_max_v))/2
    let worst = vecmax(abs(v($g) - v($d)))
    let stress_max_v = (stress_max_v + worst + abs(worst - stress_max_v))/2
    let worst = vecmax(abs(v($d) - v($s)))
    let stress_max_v = (stress_max_v + worst + abs(worst - stress_max_v))/2
    let device = device + 1
  end
  let margin = v($top) - v(vdda)
  meas tran lowest min margin from=100n to=4u
  if length(lowest) < 1
    echo "measure failed"
    quit 1
  end
  let top_margin_v = (top_margin_v + lowest - abs(lowest - top_margin_v))/2
end
if stress_max_v <= 0 or top_margin_v > 0.5
  echo "measure failed"
  quit 1
end

print ron_low_ohm ron_mid_ohm ron_high_ohm ron_max_ohm stress_max_v top_margin_v turn_on_ns off_leak_na
.endc
.end
