# Routed calibration_sar at one corner: the worst setup and hold paths with the derate, and the
# same two paths again without it, so that the derate can be measured from the reports.

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

check_setup -verbose > $reports/check_setup.rpt

proc worst_path {delay} {
  return [lindex [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack] 0]
}

proc path_ends {path} {
  return [list [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]]]
}

# derated: every group, then the worst setup and hold path alone
set format {-format full_clock_expanded -digits 6}
report_checks -path_delay max {*}$format > $reports/setup.rpt
report_checks -path_delay min {*}$format > $reports/hold.rpt
lassign [path_ends [worst_path max]] setup_from setup_to
lassign [path_ends [worst_path min]] hold_from hold_to
report_checks -path_delay max -from $setup_from -to $setup_to {*}$format > $reports/setup_path.rpt
report_checks -path_delay min -from $hold_from -to $hold_to {*}$format > $reports/hold_path.rpt

# the same two paths without the derate
unset_timing_derate
report_checks -path_delay max -from $setup_from -to $setup_to {*}$format > $reports/setup_path_plain.rpt
report_checks -path_delay min -from $hold_from -to $hold_to {*}$format > $reports/hold_path_plain.rpt
