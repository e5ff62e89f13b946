# Worst slack at each corner

set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set handle [open $corner_report w]
puts $handle "clocks propagated, parasitics from 6_final.spef"

# report setup and hold apart for every Liberty corner
foreach corner $::env(CORNERS) {
  puts $handle "corner $corner"
  puts $handle "worst slack max [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $handle "worst slack min [format %.4f [sta::worst_slack -corner $corner -min]]"
}

# count the failing endpoints over both corners
puts $handle "setup violation count [sta::endpoint_violation_count max]"
puts $handle "hold violation count [sta::endpoint_violation_count min]"
close $handle
