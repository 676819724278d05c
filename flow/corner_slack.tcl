# worst paths of each corner on the routed design, loaded as the flow loads it
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 -format json \
      > $::env(REPORTS_DIR)/slack_${corner}_${delay}.json
  }
}
