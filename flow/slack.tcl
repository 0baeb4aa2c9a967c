# Worst setup and hold slack of the routed trim_search at one corner
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

proc report_text {args} {
  sta::redirect_string_begin
  {*}$args
  return [sta::redirect_string_end]
}

# checks
set annotation [report_text report_parasitic_annotation]
if {![regexp {Found 0 unannotated drivers} $annotation]
    || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
  puts $annotation
  error "nets without extracted parasitics"
}
set constraints [report_text check_setup -verbose -unconstrained_endpoints -no_clock]
if {[string trim $constraints] ne ""} {
  puts $constraints
  error "check_setup is not clean"
}

# paths
set report $::env(REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > $report.setup
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 > $report.hold

# Setup takes in the recovery check of the clear by en, and hold its removal check.
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {abs($slack) > 1e6} {
    error "no constrained path for $name"
  }
  puts "$name [format %.4f $slack]"
}
