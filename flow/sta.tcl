foreach name {FLOW_ODB FLOW_SPEF FLOW_LIB FLOW_SDC FLOW_REPORTS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# The SDC's set_load invalidates the annotation until the SPEF is read again
read_spef $::env(FLOW_SPEF)

set sta_recovery_removal_checks_enabled 1
set reports $::env(FLOW_REPORTS)

report_checks -path_delay max -group_path_count 4 -fields {slew cap} -digits 6 > $reports/setup.rpt
report_worst_slack -max -digits 6 >> $reports/setup.rpt
report_checks -path_delay min -group_path_count 4 -fields {slew cap} -digits 6 > $reports/hold.rpt
report_worst_slack -min -digits 6 >> $reports/hold.rpt
check_setup -verbose > $reports/check_setup.rpt
