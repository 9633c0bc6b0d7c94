# Worst setup and hold slack of the routed pll_ctrl at the one corner named by the environment
foreach name {TIMING_LIBERTY TIMING_ODB TIMING_SPEF TIMING_SDC} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} {
    puts stderr "timing: missing $name"
    exit 1
  }
}

# One corner loaded
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# check_setup returns 0 when it finds a problem
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -no_input_delay \
        -loops -generated_clocks]} {
  puts stderr "timing: check_setup failed"
  exit 1
}

# Worst paths
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded

# Slack
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e6} {
    puts stderr "timing: no constrained path"
    exit 1
  }
}
puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
