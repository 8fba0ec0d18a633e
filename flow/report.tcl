# ============================================================================
# report.tcl   routed pll_ctrl timed at one corner
# ============================================================================
# openroad -exit report.tcl, with FLOW_RESULTS (the flow's results folder),
# FLOW_CORNER (slow, fast or typical), FLOW_LIB, FLOW_SDC and FLOW_REPORTS.

set corner  $::env(FLOW_CORNER)
set reports $::env(FLOW_REPORTS)

# The SDC measures the tree's mean arrival as it is read, so the parasitics
# come first, and again after its port loads.
read_liberty $::env(FLOW_LIB)
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_spef    $::env(FLOW_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [get_clocks clk]

# ----------------------------------------------------------------------------
# Slow and fast: slacks
# ----------------------------------------------------------------------------
if {$corner ne "typical"} {
  check_setup -verbose > $reports/check_setup_$corner.rpt
  report_checks -path_delay max -sort_by_slack -group_path_count 10 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $reports/setup_$corner.rpt
  report_checks -path_delay min -sort_by_slack -group_path_count 10 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $reports/hold_$corner.rpt
  report_checks -path_delay min_max -from [get_ports {state[*]}] -format end \
    -group_path_count 16 -digits 3 > $reports/state_window_$corner.rpt
  report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > $reports/electrical_$corner.rpt

  # state skew: the spread of data less clock arrival at the first
  # synchroniser flops over both edges, late and early timing each alone
  set skew 0.0
  foreach side {max min} {
    set offsets {}
    foreach pin [get_pins {state_sync_flops.meta*/D}] {
      set clock_pin [get_pins -of_objects [get_cells -of_objects $pin] -filter "name == CLK"]
      foreach edge {rise fall} {
        lappend offsets [expr {[get_property $pin arrival_${side}_$edge] - [get_property $clock_pin arrival_${side}_rise]}]
      }
    }
    set skew [expr {max($skew, [tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets])}]
  }

  puts "figure setup_slack_ns [format %.4f [sta::worst_slack -max]]"
  puts "figure hold_slack_ns [format %.4f [sta::worst_slack -min]]"
  puts "figure state_skew_ns [format %.4f $skew]"
  exit
}

# ----------------------------------------------------------------------------
# Typical: power and cells
# ----------------------------------------------------------------------------
# Activity of the locked loop: a fresh decision on each reference cycle
# changes dec and dec_d half the time, every state bit toggles twice in a
# reference period, and the trim and the APB port are idle. The tool
# propagates it through the logic from there.
set_power_activity -input -density 0
set_power_activity -input_ports {dec dec_d} -density [expr {1.0 / 12.8}]
set_power_activity -input_ports {state[*]}  -density [expr {2.0 / 6.4}]
report_power -digits 6 > $reports/power_typical.rpt
report_power -format json -digits 6 > $reports/power_typical.json

# standard cells: fillers (CORE SPACER) and antenna diodes are left out
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} {
    incr cells
  }
}
puts "figure cells $cells"
