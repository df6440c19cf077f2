# each corner alone, on the final parasitics, since the stock metrics keep only the worst of both
report_checks -path_delay max -scenes slow -format slack_only -digits 4 > $::env(REPORTS_DIR)/6_setup_slow.rpt
report_checks -path_delay min -scenes fast -format slack_only -digits 4 > $::env(REPORTS_DIR)/6_hold_fast.rpt
