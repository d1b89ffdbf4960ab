# CCS delay of clkbuf_8 at one load and slew

# Read the library, the design and its parasitics
read_liberty $::env(VORCC_STA_LIBERTY)
read_verilog $::env(VORCC_STA_VERILOG)
link_design $::env(VORCC_STA_TOP)
read_spef $::env(VORCC_STA_SPEF)

# Constrain the ports to a virtual clock
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports A]
set_output_delay 0 -clock virtual [get_ports X]
set_input_transition $::env(VORCC_STA_SLEW) [get_ports A]
set_delay_calculator ccs_ceff

# Report the load and both edges of A to X
report_net -digits 8 X
report_checks -rise_from [get_ports A] -to [get_ports X] -fields {slew input_pins} -digits 6
report_checks -fall_from [get_ports A] -to [get_ports X] -fields {slew input_pins} -digits 6
puts "sta finished"
