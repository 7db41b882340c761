# CORNER SLACK
set report [open $::env(REPORTS_DIR)/6_tavref_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner setup [format %.4f [worst_slack -corner $corner -max]]"
  puts $report "corner $corner hold [format %.4f [worst_slack -corner $corner -min]]"
}
close $report

# GATE NETLIST
write_cdl -masters $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
  $::env(RESULTS_DIR)/6_tavref_gates.cdl
