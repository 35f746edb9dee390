# One corner a session, named by AQ_CAL_CORNER, on the routed design.
set corner $::env(AQ_CAL_CORNER)
set CORNER [string toupper $corner]
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# DESIGN
foreach library $::env(${CORNER}_LIB_FILES) {
  read_liberty $library
}
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(AQ_CAL_SDC)

# PARASITICS
# The SDC sets the loads, so the parasitics are read after it.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(AQ_CAL_${CORNER}_RCX)
write_spef $reports/aq_cal_${corner}.spef
read_spef $reports/aq_cal_${corner}.spef

# TIMING
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $reports/aq_cal_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $reports/aq_cal_${corner}_hold.rpt
check_setup -verbose

# ROUTING
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted nets $unrouted"
check_antennas -report_file $reports/aq_cal_${corner}_antennas.rpt
