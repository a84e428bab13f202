# -----------------------------------------------------------------------------
# sta_corners.tcl    Routed trim register at one Liberty corner
# -----------------------------------------------------------------------------

# ---- design --------------------------------------------------------------------
read_liberty $::env(TRIM_REG_LIB)
read_db      $::env(TRIM_REG_ODB)
read_spef    $::env(TRIM_REG_SPEF)

# ---- constraints ---------------------------------------------------------------
# The SDC sets loads, which are timed wrongly until the SPEF is read again.
set ::clock_tree_built 1
read_sdc  $::env(TRIM_REG_SDC)
read_spef $::env(TRIM_REG_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- checks --------------------------------------------------------------------
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
