current_design sequencer

set clk_period 5.0
create_clock -name TCLK -period $clk_period [get_ports TCLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester timing, launched and strobed on TCLK
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock TCLK -max 1.0 [get_ports {TEST TRSTN}]
set_input_delay -clock TCLK -min 0.2 [get_ports {TEST TRSTN}]
set_output_delay -clock TCLK -max 1.0 [all_outputs]
set_output_delay -clock TCLK -min 0.0 [all_outputs]

# CODE comes from the baseband, unrelated to TCLK, and reaches ENABLE through the mux alone.
# A plain bound keeps the mux short. The output delay counts against it, which leaves 1 ns.
set_max_delay 2.0 -from [get_ports {CODE1[*] CODE2[*] CODE3[*] CODE4[*]}] \
  -to [get_ports {ENABLE1[*] ENABLE2[*] ENABLE3[*] ENABLE4[*]}]

# loads, gate area times Cox (toxo 2.24 nm nmos, 1.97 nm pmos): 3.28 fF for each unit of
# code driver scale, 14.6 fF for a detector select, 30.2 fF for the termination enable
set driver_scales {
  1 {1.25 2.25 4.25 8.25 8.25 8.25 8.25 8.25 8.25 8.25}
  2 {2.09 3.93 7.61 14.97 14.97 14.97 14.97 14.97 14.97 14.97}
  3 {1.36 2.47 4.69 9.13 9.13 9.13 9.13 9.13 9.13 9.13}
  4 {0.81 1.37 2.49 4.73 4.73 4.73 4.73 4.73 4.73 4.73}
}
dict for {way scales} $driver_scales {
  for {set bit 0} {$bit < 10} {incr bit} {
    set_load [expr {0.00328 * [lindex $scales $bit]}] [get_ports "ENABLE${way}\[$bit\]"]
  }
}
set_load 0.0146 [get_ports {SEL[*]}]
set_load 0.0302 [get_ports TERM]
