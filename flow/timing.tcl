# ------------------------------------------------------------------------------------------------
# timing.tcl: one corner of the routed trim register
# ------------------------------------------------------------------------------------------------
# One Liberty corner is read (TIMING_LIB). TIMING_DELAY is max for setup and recovery, or min for
# hold and removal.
set sta_recovery_removal_checks_enabled 1

# ---- design and parasitics ----
read_liberty $::env(TIMING_LIB)
read_db      $::env(TIMING_ODB)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(TIMING_SPEF)

# ---- derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- constraints as read ----
puts "---- check_setup"
check_setup -verbose

# ---- paths ----
set delay $::env(TIMING_DELAY)
puts "---- reset paths"
report_checks -path_delay $delay -from [get_ports rst_n] -format full_clock_expanded -digits 4
puts "---- worst paths"
report_checks -path_delay $delay -group_path_count 3 -format full_clock_expanded -digits 4
puts "---- worst slack"
report_worst_slack -$delay -digits 4
