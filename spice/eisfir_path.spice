.subckt eisfir_path in vcm out b7 b6 b5 b4 b3 b2 b1 b0 int1 int0 rd1 rd0 rst1 rst0 ib pd vdda vssa
* dump sits on vcm, so the unused legs see the same potential as vg
xladder in vg vcm b7 b6 b5 b4 b3 b2 b1 b0 vdda vssa eisfir_ladder
xota vcm vg oa ib pd vdda vssa eisfir_ota
xbank vg oa vcm out int1 int0 rd1 rd0 rst1 rst0 vdda vssa eisfir_bank

* wiring between ladder, amplifier and bank
xwire_vg vg vssa cparasitic c=40f ; vg runs from the ladder's last gates to the input pair and both banks
xwire_oa oa vssa cparasitic c=40f ; oa runs from the output stage to both banks
.ends eisfir_path
