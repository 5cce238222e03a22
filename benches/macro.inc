* whole macro under test, with the bench's source, common mode and ADC load

* klu ran this deck faster than the default solver in short trials
.option klu

.include ../spice/eisfir_bank.spice
.include ../spice/eisfir_path.spice
.include ../spice/eisfir_core.spice

* the supply rises before the first clock edge, so the operating point has everything off
vdda vdda 0 pwl(0 0 50n 0 200n {vdd})

.include reference.inc
xreference vdda vcm bench_reference

* divider's 100 kohm between the EMF and vin
rsource emf vin 100k

* the ADC's sampling capacitor
cadc out 0 1p

xcore vin vcm out ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ inta1 inta0 intb1 intb0 rda1 rda0 rdb1 rdb0 rsta1 rsta0 rstb1 rstb0 orst pd vdda 0 eisfir_core
