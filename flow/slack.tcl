# worst setup and hold slack of each corner, on the routed and extracted design
set report [open $::env(REPORTS_DIR)/seq_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "corner %s setup_ns %.4f hold_ns %.4f" $corner \
    [worst_slack -max -corner $corner] [worst_slack -min -corner $corner]]
}
close $report
