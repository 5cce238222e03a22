.subckt eisfir_bootsw a b on vdda vssa
* the boost tracks a, and a is loaded by the tracking device at every edge, so a goes to the
* quiet side (vcm for a reset, out for a read). the pmos wells sit on well, the higher of top and
* vdda: top reaches a + vdda while closed, and falls below vdda for a moment at turn-off and while
* the supply ramps, where a well on top would forward-bias the recharge device's source.

* input inverters
xinvn onb on vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinvp onb on vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xbufn onp onb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; sinks the gate discharge
xbufp onp onb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* switch
xmain a gate b vssa sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u ; 1.2 kohm at vcm + 0.3 V, slow_cold

* boot capacitor, recharged to vdda while open
xcboot top bot cap_cmim w=7u l=7u ; boost near 0.8 vdda, so the cascode stays near vdd at turn-off
xcharge top gate vdda well sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xground bot onb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* boost
xtrack a gate bot vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlift gate pg top well sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; sets the gate rise time
xpgoff pg gate top well sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak, so the start device wins at slow_cold
xpgon pg gate bot vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xstart pg onp bot vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* well switch
xwellv well gate vdda well sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; well to vdda while the gate is low, never floating when open
xwellt well vdda top well sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; well to top while top is above vdda

* gate discharge
* onp sits at vdda while closed, which keeps the boosted gate off the pull-down
xcascode gate vdda onp vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* wiring
xcgate gate vssa cparasitic c=3f
xctop top vssa cparasitic c=5f
xcbot bot vssa cparasitic c=3f
xcpg pg vssa cparasitic c=1f
xcwell well vssa cparasitic c=2f
.ends eisfir_bootsw
