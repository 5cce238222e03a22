.subckt eisfir_ladder in vg dump b7 b6 b5 b4 b3 b2 b1 b0 vdda vssa
* units of 100 kohm at 0.5 um keep the rppd body capacitance near 9 fF an end, which keeps the
* low legs from lagging the high ones. each unit is a separate instance so that it mismatches alone.

* leg 7
xr7a in m7 vssa rppd w=0.5u l=196.65u b=0 ; 100 kohm at 260 ohm/sq
xr7b m7 l7 vssa rppd w=0.5u l=196.65u b=0
xinv7n bb7 b7 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; small, drives the second inverter only
xinv7p bb7 b7 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xbuf7n bt7 bb7 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; edge under 1 ns into the gates
xbuf7p bt7 bb7 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsg7n l7 bt7 vg vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u ; l 0.3 um, 6 um for under 4 kohm at vcm, slow_cold
xsg7p l7 bb7 vg vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd7n l7 bb7 dump vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd7p l7 bt7 dump vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xr7s in s7 vssa rppd w=0.5u l=196.65u b=0
xdum7n s7 vdda n6 vssa sg13_lv_nmos w=12u l=0.3u as=3.48p ad=3.48p ps=24.58u pd=24.58u ; always on, half the leg switch resistance
xdum7p s7 vssa n6 vdda sg13_lv_pmos w=12u l=0.3u as=3.48p ad=3.48p ps=24.58u pd=24.58u

* leg 6
xr6a n6 m6 vssa rppd w=0.5u l=196.65u b=0
xr6b m6 l6 vssa rppd w=0.5u l=196.65u b=0
xinv6n bb6 b6 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv6p bb6 b6 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xbuf6n bt6 bb6 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbuf6p bt6 bb6 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsg6n l6 bt6 vg vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsg6p l6 bb6 vg vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd6n l6 bb6 dump vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd6p l6 bt6 dump vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xr6s n6 s6 vssa rppd w=0.5u l=196.65u b=0
xdum6n s6 vdda n5 vssa sg13_lv_nmos w=12u l=0.3u as=3.48p ad=3.48p ps=24.58u pd=24.58u
xdum6p s6 vssa n5 vdda sg13_lv_pmos w=12u l=0.3u as=3.48p ad=3.48p ps=24.58u pd=24.58u

* leg 5
xr5a n5 m5 vssa rppd w=0.5u l=196.65u b=0
xr5b m5 l5 vssa rppd w=0.5u l=196.65u b=0
xinv5n bb5 b5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv5p bb5 b5 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xbuf5n bt5 bb5 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbuf5p bt5 bb5 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsg5n l5 bt5 vg vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsg5p l5 bb5 vg vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd5n l5 bb5 dump vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd5p l5 bt5 dump vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xr5s n5 s5 vssa rppd w=0.5u l=196.65u b=0
xdum5n s5 vdda n4 vssa sg13_lv_nmos w=12u l=0.3u as=3.48p ad=3.48p ps=24.58u pd=24.58u
xdum5p s5 vssa n4 vdda sg13_lv_pmos w=12u l=0.3u as=3.48p ad=3.48p ps=24.58u pd=24.58u

* leg 4
xr4a n4 m4 vssa rppd w=0.5u l=196.65u b=0
xr4b m4 l4 vssa rppd w=0.5u l=196.65u b=0
xinv4n bb4 b4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv4p bb4 b4 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xbuf4n bt4 bb4 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbuf4p bt4 bb4 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsg4n l4 bt4 vg vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsg4p l4 bb4 vg vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd4n l4 bb4 dump vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd4p l4 bt4 dump vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xr4s n4 s4 vssa rppd w=0.5u l=196.65u b=0
xdum4n s4 vdda n3 vssa sg13_lv_nmos w=12u l=0.3u as=3.48p ad=3.48p ps=24.58u pd=24.58u
xdum4p s4 vssa n3 vdda sg13_lv_pmos w=12u l=0.3u as=3.48p ad=3.48p ps=24.58u pd=24.58u

* leg 3
xr3a n3 m3 vssa rppd w=0.5u l=196.65u b=0
xr3b m3 l3 vssa rppd w=0.5u l=196.65u b=0
xinv3n bb3 b3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv3p bb3 b3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xbuf3n bt3 bb3 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbuf3p bt3 bb3 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsg3n l3 bt3 vg vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsg3p l3 bb3 vg vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd3n l3 bb3 dump vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd3p l3 bt3 dump vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xr3s n3 s3 vssa rppd w=0.5u l=196.65u b=0
xdum3n s3 vdda n2 vssa sg13_lv_nmos w=12u l=0.3u as=3.48p ad=3.48p ps=24.58u pd=24.58u
xdum3p s3 vssa n2 vdda sg13_lv_pmos w=12u l=0.3u as=3.48p ad=3.48p ps=24.58u pd=24.58u

* leg 2
xr2a n2 m2 vssa rppd w=0.5u l=196.65u b=0
xr2b m2 l2 vssa rppd w=0.5u l=196.65u b=0
xinv2n bb2 b2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv2p bb2 b2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xbuf2n bt2 bb2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbuf2p bt2 bb2 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsg2n l2 bt2 vg vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsg2p l2 bb2 vg vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd2n l2 bb2 dump vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd2p l2 bt2 dump vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xr2s n2 s2 vssa rppd w=0.5u l=196.65u b=0
xdum2n s2 vdda n1 vssa sg13_lv_nmos w=12u l=0.3u as=3.48p ad=3.48p ps=24.58u pd=24.58u
xdum2p s2 vssa n1 vdda sg13_lv_pmos w=12u l=0.3u as=3.48p ad=3.48p ps=24.58u pd=24.58u

* leg 1
xr1a n1 m1 vssa rppd w=0.5u l=196.65u b=0
xr1b m1 l1 vssa rppd w=0.5u l=196.65u b=0
xinv1n bb1 b1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv1p bb1 b1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xbuf1n bt1 bb1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbuf1p bt1 bb1 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsg1n l1 bt1 vg vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsg1p l1 bb1 vg vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd1n l1 bb1 dump vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd1p l1 bt1 dump vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xr1s n1 s1 vssa rppd w=0.5u l=196.65u b=0
xdum1n s1 vdda n0 vssa sg13_lv_nmos w=12u l=0.3u as=3.48p ad=3.48p ps=24.58u pd=24.58u
xdum1p s1 vssa n0 vdda sg13_lv_pmos w=12u l=0.3u as=3.48p ad=3.48p ps=24.58u pd=24.58u

* leg 0
xr0a n0 m0 vssa rppd w=0.5u l=196.65u b=0
xr0b m0 l0 vssa rppd w=0.5u l=196.65u b=0
xinv0n bb0 b0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv0p bb0 b0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xbuf0n bt0 bb0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbuf0p bt0 bb0 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsg0n l0 bt0 vg vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsg0p l0 bb0 vg vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd0n l0 bb0 dump vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsd0p l0 bt0 dump vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u

* dummy units at both ends of the array, tied to the substrate
xrdl vssa vssa vssa rppd w=0.5u l=196.65u b=0
xrdr vssa vssa vssa rppd w=0.5u l=196.65u b=0

* termination
xrta n0 mt vssa rppd w=0.5u l=196.65u b=0
xrtb mt lt vssa rppd w=0.5u l=196.65u b=0
xtermn lt vdda dump vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u ; always on, matches a leg switch
xtermp lt vssa dump vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
.ends eisfir_ladder
