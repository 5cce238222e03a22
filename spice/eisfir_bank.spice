.subckt eisfir_bank vg oa vcm out int1 int0 rd1 rd0 rst1 rst0 vdda vssa
* plus is the vg plate and minus the oa plate, so the bottom plate's substrate
* capacitance sits on the driven side

* bank 0
xc0 vgp0 oap0 cap_cmim w=118.32u l=118.32u ; 21 pF
xcvgp0 vgp0 vssa cparasitic c=120f ; plate wiring, with the switches near 0.15 pF
xcoap0 oap0 vssa cparasitic c=150f ; bottom plate to substrate

* bank 0 inputs
xiint0n intb0 int0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xiint0p intb0 int0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xird0n rdb0 rd0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xird0p rdb0 rd0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xirst0n rstb0 rst0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xirst0p rstb0 rst0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* bank 0 integrate, vg switch first off and the other bank clear
xg0n0 g0 intb0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xg0n1 g0 o1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xg0n2 g0 z0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xg0p0 g0m0 intb0 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xg0p1 g0m1 o1 g0m0 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xg0p2 g0 z0 g0m1 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xgb0n gb0 g0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xgb0p gb0 g0 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xgd0n gd0 gb0 vssa vssa sg13_lv_nmos w=0.3u l=4u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; slow fall holds the oa switch a few ns
xgd0p gd0 gb0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xgdc0 vssa gd0 vssa vssa sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xob0n0 ob0 g0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xob0n1 ob0 gd0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xob0p0 ob0m0 g0 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xob0p1 ob0 gd0 ob0m0 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xo0n o0 ob0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xo0p o0 ob0 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsvg0n vg g0 vgp0 vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u ; at vcm, l 0.3 um for slow_cold
xsvg0p vg gb0 vgp0 vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsoa0n oa o0 oap0 vssa sg13_lv_nmos w=10u l=0.3u as=2.9p ad=2.9p ps=20.58u pd=20.58u ; wider for the oa swing
xsoa0p oa ob0 oap0 vdda sg13_lv_pmos w=10u l=0.3u as=2.9p ad=2.9p ps=20.58u pd=20.58u

* bank 0 read and reset, oa plate to vcm after the oa switch is off
xu0p0 u0 rdb0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xu0p1 u0 rstb0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xu0n0 u0m0 rdb0 vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xu0n1 u0 rstb0 u0m0 vssa sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xzb0p0 zb0 u0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xzb0p1 zb0 ob0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xzb0n0 zb0m0 u0 vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xzb0n1 zb0 ob0 zb0m0 vssa sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xz0n z0 zb0 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xz0p z0 zb0 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsz0n vcm z0 oap0 vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsz0p vcm zb0 oap0 vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xr0n0 r0 rdb0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xr0n1 r0 o0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xr0p0 r0m0 rdb0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xr0p1 r0 o0 r0m0 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xs0n0 s0 rstb0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xs0n1 s0 o0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xs0n2 s0 r0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xs0p0 s0m0 rstb0 vdda vdda sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; slow rise, the read switch opens first
xs0p1 s0m1 o0 s0m0 vdda sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xs0p2 s0 r0 s0m1 vdda sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xread0 out vgp0 r0 vdda vssa eisfir_bootsw
xreset0 vcm vgp0 s0 vdda vssa eisfir_bootsw

* bank 1
xc1 vgp1 oap1 cap_cmim w=118.32u l=118.32u
xcvgp1 vgp1 vssa cparasitic c=120f
xcoap1 oap1 vssa cparasitic c=150f

* bank 1 inputs
xiint1n intb1 int1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xiint1p intb1 int1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xird1n rdb1 rd1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xird1p rdb1 rd1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xirst1n rstb1 rst1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xirst1p rstb1 rst1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* bank 1 integrate, vg switch first off and the other bank clear
xg1n0 g1 intb1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xg1n1 g1 o0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xg1n2 g1 z1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xg1p0 g1m0 intb1 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xg1p1 g1m1 o0 g1m0 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xg1p2 g1 z1 g1m1 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xgb1n gb1 g1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xgb1p gb1 g1 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xgd1n gd1 gb1 vssa vssa sg13_lv_nmos w=0.3u l=4u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xgd1p gd1 gb1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xgdc1 vssa gd1 vssa vssa sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xob1n0 ob1 g1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xob1n1 ob1 gd1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xob1p0 ob1m0 g1 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xob1p1 ob1 gd1 ob1m0 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xo1n o1 ob1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xo1p o1 ob1 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsvg1n vg g1 vgp1 vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsvg1p vg gb1 vgp1 vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsoa1n oa o1 oap1 vssa sg13_lv_nmos w=10u l=0.3u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xsoa1p oa ob1 oap1 vdda sg13_lv_pmos w=10u l=0.3u as=2.9p ad=2.9p ps=20.58u pd=20.58u

* bank 1 read and reset, oa plate to vcm after the oa switch is off
xu1p0 u1 rdb1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xu1p1 u1 rstb1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xu1n0 u1m0 rdb1 vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xu1n1 u1 rstb1 u1m0 vssa sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xzb1p0 zb1 u1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xzb1p1 zb1 ob1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xzb1n0 zb1m0 u1 vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xzb1n1 zb1 ob1 zb1m0 vssa sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xz1n z1 zb1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xz1p z1 zb1 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsz1n vcm z1 oap1 vssa sg13_lv_nmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsz1p vcm zb1 oap1 vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xr1n0 r1 rdb1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xr1n1 r1 o1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xr1p0 r1m0 rdb1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xr1p1 r1 o1 r1m0 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xs1n0 s1 rstb1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xs1n1 s1 o1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xs1n2 s1 r1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xs1p0 s1m0 rstb1 vdda vdda sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xs1p1 s1m1 o1 s1m0 vdda sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xs1p2 s1 r1 s1m1 vdda sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xread1 out vgp1 r1 vdda vssa eisfir_bootsw
xreset1 vcm vgp1 s1 vdda vssa eisfir_bootsw

* wiring
xcvg vg vssa cparasitic c=20f
xcoa oa vssa cparasitic c=20f
xcg0 g0 vssa cparasitic c=2f
xcgb0 gb0 vssa cparasitic c=2f
xco0 o0 vssa cparasitic c=2f
xcob0 ob0 vssa cparasitic c=2f
xcz0 z0 vssa cparasitic c=2f
xczb0 zb0 vssa cparasitic c=2f
xcg1 g1 vssa cparasitic c=2f
xcgb1 gb1 vssa cparasitic c=2f
xco1 o1 vssa cparasitic c=2f
xcob1 ob1 vssa cparasitic c=2f
xcz1 z1 vssa cparasitic c=2f
xczb1 zb1 vssa cparasitic c=2f
.ends eisfir_bank
