eisfir noise: integrator loop of one path with its ladder, bank, bias and common mode, at each code of the window
.include ../spice/eisfir_bank.spice
.include reference.inc

* ngspice stops a noise analysis under klu, so the default solver is asked for by name
.option sparse

vdda vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd ib_a ib_b eisfir_bias
xreference vdda vcm bench_reference

* divider's 100 kohm, an ideal resistor as in the macro bench
vemf emf 0 dc 0.6 ac 0
rsource emf vin 100k
xwire_vin vin 0 cparasitic c=60f

* the other path's ladder at code 0, its vg and dump on vcm
xladder_other vin vcm vcm 0 0 0 0 0 0 0 0 vdda 0 eisfir_ladder

* code bits from the swept code
vcode code 0 0
bb7 b7 0 v={vddd}*(floor((v(code)+0.01)/128) - 2*floor((v(code)+0.01)/256))
bb6 b6 0 v={vddd}*(floor((v(code)+0.01)/64) - 2*floor((v(code)+0.01)/128))
bb5 b5 0 v={vddd}*(floor((v(code)+0.01)/32) - 2*floor((v(code)+0.01)/64))
bb4 b4 0 v={vddd}*(floor((v(code)+0.01)/16) - 2*floor((v(code)+0.01)/32))
bb3 b3 0 v={vddd}*(floor((v(code)+0.01)/8) - 2*floor((v(code)+0.01)/16))
bb2 b2 0 v={vddd}*(floor((v(code)+0.01)/4) - 2*floor((v(code)+0.01)/8))
bb1 b1 0 v={vddd}*(floor((v(code)+0.01)/2) - 2*floor((v(code)+0.01)/4))
bb0 b0 0 v={vddd}*(floor((v(code)+0.01)/1) - 2*floor((v(code)+0.01)/2))

* path under test, bank 0 integrating
vint0 int0 0 {vddd}
xladder vin vg vcm b7 b6 b5 b4 b3 b2 b1 b0 vdda 0 eisfir_ladder
xota vcm vg oa ib_a pd vdda 0 eisfir_ota
xbank vg oa vcm out 0 int0 0 0 0 0 vdda 0 eisfir_bank
xwire_vg vg 0 cparasitic c=40f
xwire_oa oa 0 cparasitic c=40f

* the inductor holds the integrator's dc and is open from 1 kHz up
lhold oa vg 1e6
iinj 0 vg dc 0 ac 0

* out with the adc load, its dc held the same way
cadc out 0 1p
lout out vcm 1e6

* one rppd unit and an ideal resistor of the same nominal value, each alone on 1 pF
xrppd_alone unit_rppd 0 0 rppd w=0.5u l=196.65u b=0
cunit_rppd unit_rppd 0 1p
vunit_rppd unit_rppd_drive 0 dc 0 ac 0
runit_ideal unit_ideal 0 100k
cunit_ideal unit_ideal 0 1p
vunit_ideal unit_ideal_drive 0 dc 0 ac 0
rdrive_rppd unit_rppd_drive unit_rppd 1e15
rdrive_ideal unit_ideal_drive unit_ideal 1e15

* a third unit for its resistance at 0.1 V
xrppd_dc unit_dc 0 0 rppd w=0.5u l=196.65u b=0
vunit_dc unit_dc 0 dc 0.1

* a few nodes are held by junction leakage alone at -40 C, which stalls the operating point
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
set failed = 0

* the distinct codes of the committed window table; eisfir.noise checks the list against it
foreach code 0 8 18 22 25 29 32 36 38 41 46 50 56 61 67 72 79 85 92 98 105 112 119 126 134 141 148 156 163 170 177 184 191 197 204 210 216 221 226 231 236 239 243 246 249 251 252 255
  alter vcode dc = $code

  * signal from the emf to the bank's plates at 10 kHz
  alter @vemf[acmag] = 1
  ac lin 1 10k 10k
  let plates = v(xbank.vgp0) - v(xbank.oap0)
  let plates_re = real(plates)
  let plates_im = imag(plates)
  echo code $code emf $&plates_re $&plates_im > transfer_{$code}.txt
  destroy all
  alter @vemf[acmag] = 0

  * noise at the plates, referred to a current into vg
  alter @iinj[acmag] = 1
  noise v(xbank.vgp0, xbank.oap0) iinj dec 10 1 100meg
  setplot noise1
  if length(frequency) < 80
    set failed = 1
  end
  wrdata noise_{$code}.txt inoise_spectrum onoise_spectrum
  destroy all
  alter @iinj[acmag] = 0
end

* every device's share at a middle code and at full scale. The kit's resistor model names its noise
* sources with spaces, so the wrdata header splits those names into several words.
foreach code 128 255
  alter vcode dc = $code
  alter @iinj[acmag] = 1
  noise v(xbank.vgp0, xbank.oap0) iinj dec 10 1 100meg 1
  setplot noise1
  if length(frequency) < 80
    set failed = 1
  end
  wrdata devices_{$code}.txt all
  setplot noise2
  print all > totals_{$code}.txt
  destroy all
  alter @iinj[acmag] = 0
end

* the two resistors alone
alter @vunit_rppd[acmag] = 1
noise v(unit_rppd) vunit_rppd dec 1 1k 10k
setplot noise1
let density = onoise_spectrum[0]
set rppd_value = $&density
destroy all
alter @vunit_rppd[acmag] = 0
alter @vunit_ideal[acmag] = 1
noise v(unit_ideal) vunit_ideal dec 1 1k 10k
setplot noise1
let density = onoise_spectrum[0]
set ideal_value = $&density
destroy all
op
let unit_rppd_ohm = 0.1 / abs(i(vunit_dc))
set unit_value = $&unit_rppd_ohm
echo rppd $rppd_value ideal $ideal_value ohm $unit_value > unit.txt

if $failed = 1
  echo "noise analysis failed"
  quit 1
end
.endc
.end
