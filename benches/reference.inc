* common mode from the chip's reference, decoupled on the bench
* the reference runs from vdda and reaches 0.6 V with the supply, so vcm never holds a pmos
* drain forward-biased against an unpowered well
.subckt bench_reference vdda vcm
bref vref 0 v = 0.6 * min(1, max(0, v(vdda) / {vdd}))
rref vref vcm 100
cref vcm 0 10n
.ends bench_reference
