.subckt eisfir_bootsw a b on vdda vssa
* the boost tracks a, and a is loaded by the tracking device at every edge, so a goes to the
* quiet side (vcm for a reset, out for a read). the pmos wells sit on top, which reaches a + vdda.
* the gate takes part of the boot charge at turn-on, so the boot voltage stays under vdda and
* grounding bot under a floating top would pull top below vdda. turn-off therefore opens the lift,
* then discharges the gate, and grounds bot last while the recharge device holds top at vdda.

* input inverters
xinvn onb on vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinvp onb on vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xbufn onp onb vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xbufp onp onb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xlaten late onp vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xlatep late onp vdda vdda sg13_lv_pmos w=0.15u l=0.5u as=0.044p ad=0.044p ps=0.88u pd=0.88u ; slow rise holds the gate until the lift is open
xlatecap late vssa cap_cmim w=2u l=2u ; also keeps the edges of onp and sink off late

* switch
xmain a gate b vssa sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* boot capacitor, recharged to vdda while open
xcboot top bot cap_cmim w=10u l=10u
xcharge top gate vdda top sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xground bot onb ground vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; opens first at turn-on
xgroundlate ground done vssa vssa sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; waits for the gate to fall

* boost
xtrack a gate bot vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlift gate pg top top sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; sets the gate rise time
xpgoff pg hold top top sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak, so the start device wins at slow_cold
xpgon pg hold bot vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xstart startmid onp bot vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xstartcas pg vdda startmid vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; pg reaches top while top is still boosted

* lift latch
* hold follows top while closed and falls first at turn-off, which opens the lift before the
* gate moves. the pull on hold ends once the sink falls, then holdlow keeps hold at bot.
xkick hold onp cap_cmim w=2u l=2u ; onp kicks hold down by most of vdda, never below top less vdd
xholdon hold pg top top sg13_lv_pmos w=0.3u l=0.3u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xholdlow hold pg bot vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xholdoff hold vdda holdsink vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xholdsink holdsink onb holdpulse vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xholdup holdsink onb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xholdpulse holdpulse sink vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* gate discharge
* the sink sits at vdda while closed and is pulled down weakly, so the cascodes never see the
* boosted gate or hold against ground
xcascode gate vdda sink vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsinkoff sink late sinkfoot vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak, so the sink stays up
xsinkup sink onb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; precharges the gate at turn-on, so top does not feed it alone
xsinkfoot sinkfoot onb vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; opens at once at turn-on, before late falls

* gate down
xdonen done sink vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdonep done sink vdda vdda sg13_lv_pmos w=0.15u l=1u as=0.044p ad=0.044p ps=0.88u pd=0.88u ; long, so bot waits until the gate is down

* wiring
xcgate gate vssa cparasitic c=3f
xctop top vssa cparasitic c=5f
xcbot bot vssa cparasitic c=3f
xcpg pg vssa cparasitic c=1f
xconp onp vssa cparasitic c=2f
xclate late vssa cparasitic c=2f
xcdone done vssa cparasitic c=2f
.ends eisfir_bootsw
