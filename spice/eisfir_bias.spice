.subckt eisfir_bias vdda vssa pd ib_a ib_b
* pd buffers
xpd_n1 pdb pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; small, drives a few gates
xpd_p1 pdb pd vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xpd_n2 pdi pdb vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpd_p2 pdi pdb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* beta multiplier, k = 4
xm1 n1 n1 f1 vssa sg13_lv_nmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u ; 10u/2u unit, separate instances so that k stays 4
xm2a pg n1 r1 vssa sg13_lv_nmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u ; four units of xm1
xm2b pg n1 r1 vssa sg13_lv_nmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm2c pg n1 r1 vssa sg13_lv_nmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm2d pg n1 r1 vssa sg13_lv_nmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xrb r1 f2 vssa rppd w=0.5u l=104u b=0 ; 54 kohm for 1 ua
xm3 n1 pg vdda vdda sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; long, so the outputs copy it despite their higher drain voltage
xm4 pg pg vdda vdda sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xf1 f1 pdb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; short foot leaks little when open
xf2 f2 pdb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xwire_pg pg vssa cparasitic c=20f
xwire_n1 n1 vssa cparasitic c=10f

* outputs
xha ha pdi vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; head switch, mv drop at 1 ua
xma ib_a pg ha vdda sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit of xm4, 1 ua
xhb hb pdi vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmb ib_b pg hb vdda sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* start-up
* xsu keeps sensing after the core runs, so it is made long to hold its current near 25 na
xsh sh pdi vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; opens the sense branch in power-down
xsu s n1 sh vdda sg13_lv_pmos w=0.15u l=150u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; minimum width, length sets the static current
xsd s n1 vssa vssa sg13_lv_nmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u ; copy of xm1, outruns xsu once the core runs
xsi pg s n1 vssa sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; kick well above the core current, little leakage when parked

* parking
xkp pg pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; minimum, only holds gates
xkn n1 pdi vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xks s pdi vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends eisfir_bias
