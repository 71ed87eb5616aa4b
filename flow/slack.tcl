# Worst setup and hold slack over both corners, on the extracted parasitics, and the
# paths behind them, read by flow/run.sh.
set reeva_report $::env(REPORTS_DIR)/6_reeva_slack.rpt
report_worst_slack -max -digits 4 > $reeva_report
report_worst_slack -min -digits 4 >> $reeva_report
report_checks -path_delay min_max -format full_clock_expanded -digits 4 >> $reeva_report
