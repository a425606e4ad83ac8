# One corner a session. The SDC is read after the routed database, so its port
# delays count from the built tree, and the parasitics are read last.
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)

set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)
set sta_recovery_removal_checks_enabled 1

# REPORTS
set prefix $::env(TIMING_PREFIX)
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4 > $prefix.setup.rpt
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4 > $prefix.hold.rpt
write_sdc -no_timestamp $prefix.sdc
