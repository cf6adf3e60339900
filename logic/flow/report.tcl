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

proc path_arrival {paths} {
  if {[llength $paths] == 0} {
    return {}
  }
  return [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
}

proc path_start {paths} {
  return [get_property [lindex [get_property [lindex $paths 0] points] 0] arrival]
}

# row register of an enable, the one register of its own stage in its fanin
proc row_register {port} {
  set found {}
  foreach cell [get_fanin -to $port -startpoints_only -only_cells] {
    if {[string match *enable_bits* [get_full_name $cell]]
        && [llength [get_pins -of_objects $cell -filter "is_clock == 1"]] == 1} {
      lappend found $cell
    }
  }
  if {[llength $found] != 1} {
    error "[get_full_name $port]: [llength $found] row registers in its fanin"
  }
  return [lindex $found 0]
}

# TRSTN must reach every row register's data pin, so the registers clear it at a TCLK edge
set reset_ends {}
foreach pin [get_fanout -from [get_ports TRSTN] -endpoints_only] {
  lappend reset_ends [get_full_name $pin]
}

# arrivals per event and edge
# code: CODEk[b] to ENABLEk[b] through the enable's gate, latest path
# row: TCLK through the row register to ENABLEk[b], both edges
# reset: the same registers clearing at the TCLK edge after TRSTN, falling edges only
for {set way 1} {$way <= 4} {incr way} {
  for {set bit 0} {$bit < 10} {incr bit} {
    set port [get_ports "ENABLE${way}\[$bit\]"]
    set code [get_ports "CODE${way}\[$bit\]"]
    set register [row_register $port]
    set data_pin [get_pins -of_objects $register -filter "direction == input && name == D"]
    if {[lsearch -exact $reset_ends [get_full_name $data_pin]] < 0} {
      error "TRSTN does not reach [get_full_name $data_pin]"
    }
    set clock_pin [get_pins -of_objects $register -filter "is_clock == 1"]
    foreach edge {rise fall} {
      set paths [find_timing_paths -from $code -${edge}_to $port -path_delay max \
        -group_path_count 1 -endpoint_path_count 1 -unconstrained]
      set arrival [path_arrival $paths]
      if {$arrival eq {}} {
        error "no $edge path from [get_full_name $code] to [get_full_name $port]"
      }
      puts [format "arrival code %s way%d bit%d %.2f" $edge $way $bit \
        [expr {1000.0 * ($arrival - [path_start $paths])}]]

      set paths [find_timing_paths -from $clock_pin -${edge}_to $port -path_delay max \
        -group_path_count 1 -endpoint_path_count 1 -unconstrained]
      set arrival [path_arrival $paths]
      if {$arrival eq {}} {
        error "no $edge path from [get_full_name $clock_pin] to [get_full_name $port]"
      }
      puts [format "arrival row %s way%d bit%d %.2f" $edge $way $bit [expr {1000.0 * $arrival}]]
      if {$edge eq "fall"} {
        puts [format "arrival reset %s way%d bit%d %.2f" $edge $way $bit [expr {1000.0 * $arrival}]]
      }
    }
  }
}

# clear with TCLK stopped, TRSTN falling through the delay chain to every enable
# the timer leaves paths through clear pins out by default, so they are traced from here on
set sta_preset_clear_arcs_enabled 1
set clear_pins [get_pins -of_objects [get_cells clear_delay*] -filter "direction == output"]
for {set way 1} {$way <= 4} {incr way} {
  for {set bit 0} {$bit < 10} {incr bit} {
    set port [get_ports "ENABLE${way}\[$bit\]"]
    foreach delay {min max} {
      set paths [find_timing_paths -fall_from [get_ports TRSTN] -through $clear_pins -fall_to $port \
        -path_delay $delay -group_path_count 1 -endpoint_path_count 1]
      set arrival [path_arrival $paths]
      if {$arrival eq {}} {
        error "no $delay path through the clear delay to [get_full_name $port]"
      }
      puts [format "arrival clear_%s fall way%d bit%d %.2f" $delay $way $bit \
        [expr {1000.0 * ($arrival - [path_start $paths])}]]
    }
  }
}
