foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_verilog $::env(FINAL_NETLIST)
link_design sequencer
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# slack
foreach {name delay} {setup_slack_ns max hold_slack_ns min} {
  set slack [worst_slack -$delay]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no $delay path to judge"
  }
  puts [format "%s = %.4f" $name $slack]
}

# skew, one class of inputs at a time
# Both edges of every output that a class reaches are pooled, because two enables can switch
# in opposite directions. TRSTN is not traced through the registers' reset pins (the timer's
# default), since it also forces every output low directly.
proc latest_arrival {from to edge} {
  set paths [find_timing_paths -from $from -${edge}_to $to -path_delay max \
    -group_path_count 1 -endpoint_path_count 1 -unconstrained]
  if {[llength $paths] == 0} {
    return {}
  }
  return [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
}

set enables [get_ports {ENABLE1[*] ENABLE2[*] ENABLE3[*] ENABLE4[*]}]
set selects [get_ports {SEL[*]}]
set classes [list \
  clock_skew_ps [all_registers -clock_pins] [concat $enables $selects] \
  code_skew_ps [get_ports {CODE1[*] CODE2[*] CODE3[*] CODE4[*]}] $enables \
  reset_skew_ps [get_ports TRSTN] [concat $enables $selects]]

foreach {name from outputs} $classes {
  set arrivals {}
  foreach output $outputs {
    set reached 0
    foreach edge {rise fall} {
      set arrival [latest_arrival $from $output $edge]
      if {$arrival ne {}} {
        lappend arrivals $arrival
        set reached 1
        puts [format "arrival %s %s %s %.4f" $name [get_full_name $output] $edge $arrival]
      }
    }
    if {!$reached} {
      error "$name: no path reaches [get_full_name $output]"
    }
  }
  set skew [expr {1000.0 * ([tcl::mathfunc::max {*}$arrivals] - [tcl::mathfunc::min {*}$arrivals])}]
  puts [format "%s = %.2f" $name $skew]
}
