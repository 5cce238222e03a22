.subckt eisfir_ota inp inn out ib pd vdda vssa
* pd buffers
xpd_n1 pdb pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; small, drives a few gates
xpd_p1 pdb pd vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xpd_n2 pdi pdb vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpd_p2 pdi pdb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* reference diode and tail
* every mirror device is the same 2u/4u unit, because lv nmos current density rises with width
xmr ib ib fr vssa sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; long for output resistance
xfr fr pdb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; short foot leaks little when open
xmt1 tail ib ft vssa sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; three units, 3 ua
xmt2 tail ib ft vssa sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmt3 tail ib ft vssa sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xft ft pdb vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; wider feet for the larger currents

* input pair
* split length, so the short top device shields the long one from the drain and the lv nmos keeps its gain
xm1a x1 inn s1a vssa sg13_lv_nmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm1b s1a inn tail vssa sg13_lv_nmos w=10u l=1u as=2.9p ad=2.9p ps=20.58u pd=20.58u ; two wide units per side for weak inversion
xm1c x1 inn s1c vssa sg13_lv_nmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm1d s1c inn tail vssa sg13_lv_nmos w=10u l=1u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm2a x2 inp s2a vssa sg13_lv_nmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm2b s2a inp tail vssa sg13_lv_nmos w=10u l=1u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm2c x2 inp s2c vssa sg13_lv_nmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm2d s2c inp tail vssa sg13_lv_nmos w=10u l=1u as=2.9p ad=2.9p ps=20.58u pd=20.58u

* mirror load
xm3 x1 x1 vdda vdda sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; the pmos keeps its output resistance at 1 um
xm4 x2 x1 vdda vdda sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xwire_x1 x1 vssa cparasitic c=5f
xwire_x2 x2 vssa cparasitic c=10f

* output stage
xh6 h6 pdi vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; wide, so the head costs no swing
xm6a out x2 h6 vdda sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; three units of xm4 for 4 ua
xm6b out x2 h6 vdda sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm6c out x2 h6 vdda sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm7a out ib f7 vssa sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; four units, 4 ua
xm7b out ib f7 vssa sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm7c out ib f7 vssa sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm7d out ib f7 vssa sg13_lv_nmos w=2u l=4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xf7 f7 pdb vssa vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* miller compensation
xrz x2 z vssa rppd w=0.5u l=90u b=0 ; 47 kohm puts the zero near the output pole
xcc z out cap_cmim w=20u l=20u ; 0.6 pf sets 6 mhz of loop gain bandwidth at slow_cold
xwire_out out vssa cparasitic c=10f

* parking
xkx x2 pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; minimum, only holds gates
xkb ib pdi vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xko out pdi vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; out rests at vssa in power-down

* vg parked on vcm while powered down
* left floating it drifts across the input pair's range and stalls the simulator for microseconds at a time
xparkn inn pdi inp vssa sg13_lv_nmos w=0.3u l=0.3u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; long, so it leaks little onto vg
xparkp inn pdb inp vdda sg13_lv_pmos w=0.3u l=0.3u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends eisfir_ota
