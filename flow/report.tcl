# ==============================================================================
# report.tcl  Routed slack of frowake_ctrl at one Liberty corner
# ==============================================================================

foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SDC FLOW_SPEF} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "report: $name names no readable file"
    exit 1
  }
}

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_ODB)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(FLOW_SPEF)

set sta_recovery_removal_checks_enabled 1

# ------------------------------------------------------------------------------
# Constraint check
# ------------------------------------------------------------------------------
# An unclocked register or unconstrained port would drop out of the worst slack.

if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
        -no_input_delay -no_output_delay -loops -generated_clocks]} {
  puts stderr "report: check_setup found unconstrained or unclocked paths"
  exit 1
}

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
