# WORST SLACK OVER BOTH CORNERS
set reeva_report $::env(REPORTS_DIR)/6_reeva_slack.rpt
report_worst_slack -max -digits 4 > $reeva_report
report_worst_slack -min -digits 4 >> $reeva_report
report_checks -path_delay min_max -format full_clock_expanded -digits 4 >> $reeva_report
