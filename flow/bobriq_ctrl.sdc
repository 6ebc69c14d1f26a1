# =============================================================================
# bobriq_ctrl.sdc    Clocks, ports and crossings of the logic
# =============================================================================
# Times in ps and loads in fF, the units of the ASAP7 libraries.

current_design bobriq_ctrl

# ---- clocks ------------------------------------------------------------------
# clk_div and clk_tap come from the ring. They are timed at 750 MHz and
# 1.5 GHz, which covers a written band 0 at the fast corner.
set ref_period 4000
set div_period 1333
set tap_period 667

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_div -period $div_period [get_ports clk_div]
create_clock -name clk_tap -period $tap_period [get_ports clk_tap]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---- derate ------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ---- ports -------------------------------------------------------------------
# The bus and rst_n change on clk_ref edges. The outputs drive the switches
# and the divider's ratio inputs, a few gates each.
set io_delay    800
set output_load 4.0

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_input_delay  $io_delay -clock clk_ref [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk_ref [all_outputs]
set_load $output_load [all_outputs]

# ---- clock crossings ---------------------------------------------------------
# Synthesis flattens the design, so the crossings are named by the flops'
# instance names. A name that matches nothing stops the run, since the
# crossing would then be timed as a synchronous path or not at all.
proc crossing_pins {pattern} {
  set pins [get_pins -quiet $pattern]
  if {[llength $pins] == 0} {
    error "bobriq_ctrl.sdc: no pin matches $pattern"
  }
  return $pins
}

proc crossing_cells {pattern} {
  set cells [get_cells -quiet $pattern]
  if {[llength $cells] == 0} {
    error "bobriq_ctrl.sdc: no cell matches $pattern"
  }
  return $cells
}

set window_sync [crossing_pins {counter.open_sync.meta*/D}]
set busy_sync   [crossing_pins {counter.busy_sync.meta*/D}]
set tally_flops [crossing_cells {counter.count[*]*}]
set sample_sync [crossing_pins {detector.sample_meta*/D}]
set tap_release [crossing_pins {tap_reset.*/RESETN}]
set div_release [crossing_pins {div_reset.*/RESETN}]

# The window level enters the clk_tap synchroniser. Its delay is held to one
# clk_tap period so that the flop sees a clean edge within a cycle.
set_max_delay $tap_period -ignore_clock_latency -to $window_sync
set_false_path -hold -to $window_sync

# The counter's active flag enters the clk_ref synchroniser, bounded in the
# same way by the faster clock's period.
set_max_delay $tap_period -ignore_clock_latency -to $busy_sync
set_false_path -hold -to $busy_sync

# The tally is read across without a synchroniser. It stops one clk_tap cycle
# before active falls, and busy takes two clk_ref edges to follow, so a path
# within one reference period settles before the read.
set_max_delay $ref_period -ignore_clock_latency -from $tally_flops -to [get_clocks clk_ref]
set_false_path -hold -from $tally_flops -to [get_clocks clk_ref]

# The halved feedback clock is sampled on the falling clk_ref edge by a
# two-flop synchroniser, bounded by one clk_div period.
set_max_delay $div_period -ignore_clock_latency -to $sample_sync
set_false_path -hold -to $sample_sync

# rst_n releases both reset synchronisers of the ring clocks at any phase of
# their clocks, and the second flop of each resolves the release, so the
# removal check is dropped. The recovery bound counts rst_n's input delay, so
# the path inside the block is held to one period of the receiving clock.
set_max_delay [expr {$io_delay + $tap_period}] -ignore_clock_latency -from [get_ports rst_n] -to $tap_release
set_false_path -hold -from [get_ports rst_n] -to $tap_release
set_max_delay [expr {$io_delay + $div_period}] -ignore_clock_latency -from [get_ports rst_n] -to $div_release
set_false_path -hold -from [get_ports rst_n] -to $div_release
