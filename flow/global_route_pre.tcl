# =============================================================================
# global_route_pre.tcl    Global routing without its own pin access
# =============================================================================

# The stock global route step runs the detailed router's pin access first,
# and detailed routing then repeats it in full. The step's call is turned
# into a no-op so the work is done once, in detailed routing.
proc pin_access {args} {
  puts "pin access left to detailed routing"
}
