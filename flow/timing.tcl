foreach name {ROUTED LIBERTY CHECK SDC} {
  if {![info exists ::env($name)]} { error "timing.tcl needs $name in the environment" }
}
set routed $::env(ROUTED)
foreach file [list $routed/6_final.odb $routed/6_final.spef $::env(LIBERTY) $::env(SDC)] {
  if {![file readable $file]} { error "missing $file" }
}

# design and parasitics
read_liberty $::env(LIBERTY)
read_db $routed/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $routed/6_final.spef

# constraints
set sta_recovery_removal_checks_enabled 1
if {![check_setup -verbose -unconstrained_endpoints -loops -generated_clocks]} {
  error "check_setup found unconstrained or unclocked paths"
}

# slack
set side [dict get {setup max hold min} $::env(CHECK)]
report_checks -path_delay $side -format full_clock_expanded -fields {slew capacitance fanout} -digits 3
set slack [sta::worst_slack -$side]
if {![string is double -strict $slack] || abs($slack) > 1e6} { error "no constrained $::env(CHECK) path" }
puts [format "worst_slack_ns = %.4f" $slack]

# antenna rule
if {[info exists ::env(ANTENNA)] && $::env(ANTENNA)} {
  set nets [check_antennas -verbose]
  if {![string is integer -strict $nets]} { error "check_antennas gave no count" }
  puts "antenna_nets = $nets"
}
