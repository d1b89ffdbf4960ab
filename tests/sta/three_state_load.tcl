# Net load of a three-state driver on an output port

# Read the library and the design
read_liberty $::env(VORCC_STA_LIBERTY)
read_verilog $::env(VORCC_STA_VERILOG)
link_design $::env(VORCC_STA_TOP)

# Load the port and report its net
set_load $::env(VORCC_STA_LOAD) [get_ports Z]
report_net -digits 8 Z

# Toggle A once a clock period with the driver on, and report the cell's power
create_clock -name virtual -period $::env(VORCC_STA_PERIOD)
set_input_delay 0 -clock virtual [get_ports A]
set_input_transition 0.1 [get_ports A]
set_case_analysis 0 [get_ports TE_B]
set_power_activity -input_port A -activity 1.0
report_power -instances [get_cells u1] -digits 8
puts "sta finished"
