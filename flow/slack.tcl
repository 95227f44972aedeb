# SLACK BY CORNER
set report [open $::env(REPORTS_DIR)/sequencer_slack.txt w]
puts $report "setup_slack_ns = [format %.4f [sta::worst_slack -corner slow -max]]"
puts $report "hold_slack_ns = [format %.4f [sta::worst_slack -corner fast -min]]"
close $report
