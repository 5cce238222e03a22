.subckt eisfir_core vin vcm out ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ inta1 inta0 intb1 intb0 rda1 rda0 rdb1 rdb0 rsta1 rsta0 rstb1 rstb0 orst pd vdda vssa
xbias vdda vssa pd ib_a ib_b eisfir_bias

xpath_a vin vcm out ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 inta1 inta0 reada1 reada0 rsta1 rsta0 ib_a pd vdda vssa eisfir_path
xpath_b vin vcm out cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0 intb1 intb0 readb1 readb0 rstb1 rstb0 ib_b pd vdda vssa eisfir_path

* out reset, held off while any read is on
xorst vcm out orst_on vdda vssa eisfir_bootsw ; a on the quiet side

* break-before-make between orst and the reads
* a read closes only after orst and the gated orst are both low, a nor and a slow inverter later
xrany_p1 rany_1 rda1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.35p ad=0.35p ps=3u pd=3u ; four in series, so four times the unit width
xrany_p2 rany_2 rda0 rany_1 vdda sg13_lv_pmos w=1.2u l=0.13u as=0.35p ad=0.35p ps=3u pd=3u
xrany_p3 rany_3 rdb1 rany_2 vdda sg13_lv_pmos w=1.2u l=0.13u as=0.35p ad=0.35p ps=3u pd=3u
xrany_p4 no_read rdb0 rany_3 vdda sg13_lv_pmos w=1.2u l=0.13u as=0.35p ad=0.35p ps=3u pd=3u
xrany_n1 no_read rda1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xrany_n2 no_read rda0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xrany_n3 no_read rdb1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xrany_n4 no_read rdb0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

xon_p1 orst_off orst vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.8u pd=1.8u
xon_p2 orst_off no_read vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.8u pd=1.8u
xon_n1 orst_off orst on_mid vssa sg13_lv_nmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.8u pd=1.8u ; two in series
xon_n2 on_mid no_read vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.8u pd=1.8u
xon_pi orst_on orst_off vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.8u pd=1.8u
xon_ni orst_on orst_off vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* hold-off for the reads: high while orst or the gated orst is high, its fall slowed by a long pull-down
xhold_p1 hold_mid orst vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.35p ad=0.35p ps=3u pd=3u
xhold_p2 hold_b orst_on hold_mid vdda sg13_lv_pmos w=1.2u l=0.13u as=0.35p ad=0.35p ps=3u pd=3u
xhold_n1 hold_b orst vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xhold_n2 hold_b orst_on vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xhold_pi hold hold_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.8u pd=1.8u
xhold_ni hold hold_b vssa vssa sg13_lv_nmos w=0.15u l=1u as=0.044p ad=0.044p ps=0.88u pd=0.88u ; long, so the read waits a few ns
xwire_hold hold vssa cparasitic c=20f

* each read: read = not (rd_n or hold)
xrda1_pi rda1_n rda1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.8u pd=1.8u
xrda1_ni rda1_n rda1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xrda1_p1 rda1_m rda1_n vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.35p ad=0.35p ps=3u pd=3u
xrda1_p2 reada1 hold rda1_m vdda sg13_lv_pmos w=1.2u l=0.13u as=0.35p ad=0.35p ps=3u pd=3u
xrda1_n1 reada1 rda1_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xrda1_n2 reada1 hold vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

xrda0_pi rda0_n rda0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.8u pd=1.8u
xrda0_ni rda0_n rda0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xrda0_p1 rda0_m rda0_n vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.35p ad=0.35p ps=3u pd=3u
xrda0_p2 reada0 hold rda0_m vdda sg13_lv_pmos w=1.2u l=0.13u as=0.35p ad=0.35p ps=3u pd=3u
xrda0_n1 reada0 rda0_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xrda0_n2 reada0 hold vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

xrdb1_pi rdb1_n rdb1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.8u pd=1.8u
xrdb1_ni rdb1_n rdb1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xrdb1_p1 rdb1_m rdb1_n vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.35p ad=0.35p ps=3u pd=3u
xrdb1_p2 readb1 hold rdb1_m vdda sg13_lv_pmos w=1.2u l=0.13u as=0.35p ad=0.35p ps=3u pd=3u
xrdb1_n1 readb1 rdb1_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xrdb1_n2 readb1 hold vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

xrdb0_pi rdb0_n rdb0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.8u pd=1.8u
xrdb0_ni rdb0_n rdb0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xrdb0_p1 rdb0_m rdb0_n vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.35p ad=0.35p ps=3u pd=3u
xrdb0_p2 readb0 hold rdb0_m vdda sg13_lv_pmos w=1.2u l=0.13u as=0.35p ad=0.35p ps=3u pd=3u
xrdb0_n1 readb0 rdb0_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xrdb0_n2 readb0 hold vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* shared nodes
xwire_vin vin vssa cparasitic c=60f ; vin reaches both ladders
xwire_vcm vcm vssa cparasitic c=150f ; vcm reaches every gate at vcm
xwire_out out vssa cparasitic c=80f ; out reaches four read switches and the reset
.ends eisfir_core
