* sequencer rtl in d_cosim behind bridges at vddd

* ngspice cuts trtol to 1 when xspice devices are present, which doubles the time points
* of the analog blocks. The bridges only sample sources with breakpoints, so trtol stays at 7.
.option xtrtol=7
* The adc bridge acts at the first time point past vddd/2, so the outputs reach their
* mid-point 2.5 to 3.5 ns after the clock's own.

.model seq_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n)
.model seq_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/eisfir_seq.vvp"])
.model seq_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)

aseq_in [clk rst_n en cont] [seq_clk seq_rst_n seq_en seq_cont] seq_adc

aseq [seq_clk seq_rst_n seq_en seq_cont]
+ [seq_sample seq_sid1 seq_sid0 seq_awake
+  seq_ca7 seq_ca6 seq_ca5 seq_ca4 seq_ca3 seq_ca2 seq_ca1 seq_ca0
+  seq_cb7 seq_cb6 seq_cb5 seq_cb4 seq_cb3 seq_cb2 seq_cb1 seq_cb0
+  seq_inta1 seq_inta0 seq_intb1 seq_intb0 seq_rda1 seq_rda0 seq_rdb1 seq_rdb0
+  seq_rsta1 seq_rsta0 seq_rstb1 seq_rstb0 seq_orst seq_pd] seq_rtl

aseq_out
+ [seq_sample seq_sid1 seq_sid0 seq_awake
+  seq_ca7 seq_ca6 seq_ca5 seq_ca4 seq_ca3 seq_ca2 seq_ca1 seq_ca0
+  seq_cb7 seq_cb6 seq_cb5 seq_cb4 seq_cb3 seq_cb2 seq_cb1 seq_cb0
+  seq_inta1 seq_inta0 seq_intb1 seq_intb0 seq_rda1 seq_rda0 seq_rdb1 seq_rdb0
+  seq_rsta1 seq_rsta0 seq_rstb1 seq_rstb0 seq_orst seq_pd]
+ [sample sid1 sid0 awake
+  ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+  cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+  inta1 inta0 intb1 intb0 rda1 rda0 rdb1 rdb0
+  rsta1 rsta0 rstb1 rstb0 orst pd] seq_dac
