# gt_cal: static timing of the routed layout at each corner of the flow, run by flow/run.sh through
# the flow's own environment (`make run RUN_SCRIPT=flow/sta.tcl`): CORNERS with their Liberty
# (SLOW_LIB_FILES, FAST_LIB_FILES), RESULTS_DIR, REPORTS_DIR and SDC_FILE come from flow/config.mk.
#
# It reads the final layout (6_final.odb) and the parasitics that the flow extracted from it
# (6_final.spef, OpenRCX with the platform's rules), then the project's SDC itself (not the flow's
# rewritten copy), with the clock propagated through the built tree. For each corner it writes
#   REPORTS_DIR/gt_sta_setup_CORNER.rpt   worst path of each group, max checks (setup, recovery, max_delay)
#   REPORTS_DIR/gt_sta_hold_CORNER.rpt    worst path of each group, min checks (hold, removal)
# in report_checks' end format, which flow/flow_figures.py reads, and the full paths beside them
# (gt_sta_paths_CORNER.rpt). A constraint gap (check_setup) stops the script with an error.

if { ![info exists ::env(CORNERS)] || [llength $::env(CORNERS)] == 0 } {
  error "gt_sta: CORNERS is not set; run through flow/run.sh"
}
foreach f [list $::env(RESULTS_DIR)/6_final.odb $::env(RESULTS_DIR)/6_final.spef $::env(SDC_FILE)] {
  if { ![file exists $f] } { error "gt_sta: missing $f" }
}

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
# recovery and removal of the asynchronous set and reset pins are timed with setup and hold
set sta_recovery_removal_checks_enabled 1

# Every endpoint constrained, every input and output with a delay, no loop: check_setup prints nothing
set gaps [with_output_to_variable gap_text {
  check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock \
    -unconstrained_endpoints -loops -generated_clocks
}]
if { [string trim $gap_text] ne "" } {
  puts $gap_text
  error "gt_sta: check_setup found constraint gaps (above)"
}

foreach corner $::env(CORNERS) {
  set r $::env(REPORTS_DIR)
  report_checks -path_delay max -scenes $corner -format end -digits 4 -no_line_splits \
    > $r/gt_sta_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -format end -digits 4 -no_line_splits \
    > $r/gt_sta_hold_$corner.rpt
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded -digits 4 \
    -fields {slew capacitance fanout} > $r/gt_sta_paths_$corner.rpt
}
puts "gt_sta: reports written for corners $::env(CORNERS)"
