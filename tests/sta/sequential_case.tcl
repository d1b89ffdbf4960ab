# Checks and clocked delays of the made-up scan flip-flop

# Read the library and the design
read_liberty $::env(VORCC_STA_LIBERTY)
read_verilog $::env(VORCC_STA_VERILOG)
link_design $::env(VORCC_STA_TOP)

# Propagate the clock, so that the flop sees the clock port's own slew
create_clock -name clk -period 10 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_transition $::env(VORCC_STA_CLOCK_SLEW) [get_ports CLK]
set_input_transition $::env(VORCC_STA_DATA_SLEW) [get_ports {D SCD SCE RESET_B}]
set_input_delay 2 -clock clk [get_ports {D SCD SCE RESET_B}]
set_output_delay 0 -clock clk [get_ports Q]
set_load $::env(VORCC_STA_LOAD) [get_ports Q]

# Report setup and hold of D on each edge
foreach {name delay edge} {setup_rise max -rise_to setup_fall max -fall_to hold_rise min -rise_to hold_fall min -fall_to} {
  puts "== $name"
  report_checks -path_delay $delay $edge [get_pins u1/D] -fields {slew} -digits 6
}

# Report CLK to Q on each edge
puts "== clock_to_q_rise"
report_checks -from [get_pins u1/CLK] -rise_to [get_ports Q] -fields {slew} -digits 6
puts "== clock_to_q_fall"
report_checks -from [get_pins u1/CLK] -fall_to [get_ports Q] -fields {slew} -digits 6

# Report the reset's recovery and removal and the clock's pulse width
puts "== recovery"
report_checks -path_delay max -rise_to [get_pins u1/RESET_B] -fields {slew} -digits 6
puts "== removal"
report_checks -path_delay min -rise_to [get_pins u1/RESET_B] -fields {slew} -digits 6
puts "== pulse_width"
report_check_types -min_pulse_width -verbose -digits 6

# Report the clear arc, which OpenSTA leaves untimed unless told
set sta_preset_clear_arcs_enabled 1
puts "== clear_fall"
report_checks -from [get_ports RESET_B] -fall_to [get_ports Q] -fields {slew input_pins} -digits 6

# Report SCD's setup with SCE free, then held at each level
puts "== scan_setup_free"
report_checks -path_delay max -rise_to [get_pins u1/SCD] -fields {slew} -digits 6
set_case_analysis 1 [get_ports SCE]
puts "== scan_setup_selected"
report_checks -path_delay max -rise_to [get_pins u1/SCD] -fields {slew} -digits 6
set_case_analysis 0 [get_ports SCE]
puts "== scan_setup_deselected"
report_checks -path_delay max -rise_to [get_pins u1/SCD] -fields {slew} -digits 6
puts "sta finished"
