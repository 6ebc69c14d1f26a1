# =============================================================================
# flow_sta.tcl    Routed timing, antennas and power of the logic
# =============================================================================

set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb

# ---- corners -----------------------------------------------------------------
define_corners slow fast typical
foreach corner {slow fast typical} variable {SLOW_LIBS FAST_LIBS TYPICAL_LIBS} {
  foreach library $::env($variable) {
    read_liberty -corner $corner $library
  }
}

# ---- constraints and parasitics ----------------------------------------------
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

foreach corner {slow fast typical} {
  read_spef -corner $corner $results/6_final.spef
}

# ---- timing ------------------------------------------------------------------
# check_setup prints nothing when every endpoint has a clock and a constraint.
puts "check_setup:"
check_setup -verbose
puts "check_setup end"

# Slack comes back in the libraries' ps.
set setup_ps [expr {min([sta::worst_slack -max -corner slow], [sta::worst_slack -max -corner fast])}]
set hold_ps  [expr {min([sta::worst_slack -min -corner slow], [sta::worst_slack -min -corner fast])}]

foreach corner {slow fast} {
  puts "corner $corner setup_ps [sta::worst_slack -max -corner $corner] hold_ps [sta::worst_slack -min -corner $corner]"
  report_checks -path_delay max -corner $corner -digits 1
  report_checks -path_delay min -corner $corner -digits 1
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ---- antennas ----------------------------------------------------------------
set antenna_nets [check_antennas]

# ---- power -------------------------------------------------------------------
# Inputs toggle at the default 0.1 a clock cycle and each clock runs at its
# SDC rate, so clk_div and clk_tap are at their highest.
set_power_activity -input -activity 0.1 -duty 0.5
report_power -corner typical
set power_w [lindex [sta::design_power [sta::find_scene typical]] 3]

puts [format "antenna_nets = %d" $antenna_nets]
puts [format "setup_slack_ns = %.4f" [expr {$setup_ps / 1000.0}]]
puts [format "hold_slack_ns = %.4f" [expr {$hold_ps / 1000.0}]]
puts [format "power_uw = %.1f" [expr {$power_w * 1e6}]]
