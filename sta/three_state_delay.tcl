# ebufn_4 A to Z on a lumped load

# Read the library and the design
read_liberty $::env(VORCC_STA_LIBERTY)
read_verilog $::env(VORCC_STA_VERILOG)
link_design $::env(VORCC_STA_TOP)

# Enable the driver and load its port with a lumped capacitor
create_clock -name virtual -period 10
set_case_analysis 0 [get_ports TE_B]
set_input_delay 0 -clock virtual [get_ports A]
set_output_delay 0 -clock virtual [get_ports Z]
set_input_transition $::env(VORCC_STA_SLEW) [get_ports A]
set_load $::env(VORCC_STA_LOAD) [get_ports Z]
set_delay_calculator $::env(VORCC_STA_CALCULATOR)

# Report the net's load and both edges of A to Z
report_net -digits 8 Z
report_checks -from [get_ports A] -rise_to [get_ports Z] -fields {slew input_pins} -digits 6
report_checks -from [get_ports A] -fall_to [get_ports Z] -fields {slew input_pins} -digits 6
puts "sta finished"
