eisfir stability: integrating amplifier with its ladder and bank, loop broken by Tian's probe at the amplifier output
.include ../spice/eisfir_bank.spice
.include window.inc
.include reference.inc

* sel picks code 0, the window's entry 1 or full scale
.param sel = 0
.param code = {sel == 0 ? 0 : (sel == 1 ? window_1 : 255)}
.param level = 0
.param bit7 = {floor(code / 128) - 2 * floor(code / 256)}
.param bit6 = {floor(code / 64) - 2 * floor(code / 128)}
.param bit5 = {floor(code / 32) - 2 * floor(code / 64)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}

vdda vdda 0 {vdd}
vpd pd 0 0
von on 0 {vddd}
vb7 b7 0 {vddd * bit7}
vb6 b6 0 {vddd * bit6}
vb5 b5 0 {vddd * bit5}
vb4 b4 0 {vddd * bit4}
vb3 b3 0 {vddd * bit3}
vb2 b2 0 {vddd * bit2}
vb1 b1 0 {vddd * bit1}
vb0 b0 0 {vddd * bit0}
vcode code_probe 0 {code}

* the divider's source, ac ground at vcm
vsrc src 0 0.6

* one bias feeds both copies
xbias vdda 0 pd ib_v ib_i eisfir_bias

* copy with voltage injection
* the inductor closes dc only, and the source in series sets the output level
xreference_v vdda vcm_v bench_reference
rin_v src in_v 100k
xladder_v in_v vg_v vcm_v b7 b6 b5 b4 b3 b2 b1 b0 vdda 0 eisfir_ladder
xota_v vcm_v vg_v a_v ib_v pd vdda 0 eisfir_ota
vprobe_v b_v a_v dc 0 ac 1
xbank_v vg_v b_v vcm_v out_v 0 on 0 0 0 0 vdda 0 eisfir_bank
xwire_vg_v vg_v 0 cparasitic c=40f
xwire_oa_v b_v 0 cparasitic c=40f
cadc_v out_v 0 1p
lhold_v b_v h_v 1e6
vlevel_v h_v vg_v dc {level}

* copy with current injection
xreference_i vdda vcm_i bench_reference
rin_i src in_i 100k
xladder_i in_i vg_i vcm_i b7 b6 b5 b4 b3 b2 b1 b0 vdda 0 eisfir_ladder
xota_i vcm_i vg_i a_i ib_i pd vdda 0 eisfir_ota
vprobe_i b_i a_i dc 0 ac 0
iprobe_i 0 a_i dc 0 ac 1
xbank_i vg_i b_i vcm_i out_i 0 on 0 0 0 0 vdda 0 eisfir_bank
xwire_vg_i vg_i 0 cparasitic c=40f
xwire_oa_i b_i 0 cparasitic c=40f
cadc_i out_i 0 1p
lhold_i b_i h_i 1e6
vlevel_i h_i vg_i dc {level}

* a few nodes are held by junction leakage alone at -40 C, which stalls the operating point
.option rshunt=1e12

.control
set pm_worst = 1000
set ugf_worst = 1e12
set loop_worst = 1000
set failed = 0
foreach sel 0 1 2
  foreach level -0.27 0 0.27
    alterparam sel = $sel
    alterparam level = $level
    reset
    op
    let vout = v(a_v)
    let codenum = v(code_probe)
    set out_level = $&vout
    set code_value = $&codenum

    ac dec 40 1m 1g
    * tian: voltage and current return ratios combined
    let tv = -v(a_v) / v(b_v)
    let iv = -i(vprobe_i)
    let ti = (1 - iv) / iv
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(t)
    let tph = 180 * cph(t) / pi

    * the inductor resonates with the bank below 100 Hz, so the crossing is taken above 10 kHz
    let ugf = -1
    meas ac ugf when tdb=0 cross=last from=1e4
    let pm = -999
    if ugf > 0
      meas ac phase find tph at=$&ugf
      let pm = phase + 180
      while pm > 180
        let pm = pm - 360
      end
      while pm < -180
        let pm = pm + 360
      end
    else
      set failed = 1
    end
    * at codes above 0 the inductor also loads the output with the ladder, so this is the loaded gain
    let loopgain = tdb[0]
    echo case code $code_value level $level out $out_level ugf $&ugf pm $&pm loop $&loopgain

    let worst = $pm_worst
    if pm < worst
      set pm_worst = $&pm
    end
    let worst = $ugf_worst
    if ugf < worst
      set ugf_worst = $&ugf
    end
    let worst = $loop_worst
    if loopgain < worst
      set loop_worst = $&loopgain
    end
  end
end

setplot const
let phase_margin_deg = $pm_worst
let ugf_mhz = $ugf_worst / 1e6
let loop_gain_db = $loop_worst
if $failed = 1
  let phase_margin_deg = -999
end
print phase_margin_deg ugf_mhz loop_gain_db
.endc
.end
