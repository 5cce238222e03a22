# libraries and the routed design
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }
read_db $::env(RESULTS_DIR)/6_final.odb

# The SPEF is read again after the SDC, because OpenSTA times a load set after it wrongly until then.
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# timing at each corner
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 \
      > $::env(REPORT_DIR)/$check.$corner.rpt
    report_checks -path_delay $delay -scenes $corner -fields {slew capacitance} \
      > $::env(REPORT_DIR)/$check.$corner.path.rpt
  }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(REPORT_DIR)/electrical.rpt
report_clock_skew > $::env(REPORT_DIR)/skew.rpt

# routing rules
drt::check_drc -output_file $::env(REPORT_DIR)/drc.rpt
set antennas [check_antennas -report_file $::env(REPORT_DIR)/antennas.rpt]
puts "antenna nets: $antennas"
