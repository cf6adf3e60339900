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

# CODE comes from the baseband, unrelated to TCLK, and reaches ENABLE through one gate.
# A plain bound keeps that path short. The output delay counts against it, which leaves 1 ns.
set_max_delay 2.0 -from [get_ports {CODE1[*] CODE2[*] CODE3[*] CODE4[*]}] \
  -to [get_ports {ENABLE1[*] ENABLE2[*] ENABLE3[*] ENABLE4[*]}]

# the delayed clear acts only with TCLK stopped, so its chain is held to a window of its own
# instead of TCLK's checks. The lower bound is longer than a TCLK period at 100 MHz, which keeps
# the synchronous clear ahead of it while TCLK runs.
set clear_pins [get_pins -of_objects [get_cells clear_delay*] -filter "direction == output"]
set_max_delay 60.0 -through $clear_pins
set_min_delay 10.0 -through $clear_pins

# loads
# every code driver has the same input stage, estimated at 15 fF with its line
set_load 0.015 [get_ports {ENABLE1[*] ENABLE2[*] ENABLE3[*] ENABLE4[*]}]
set_load 0.0146 [get_ports {SEL[*]}]
set_load 0.0302 [get_ports TERM]
