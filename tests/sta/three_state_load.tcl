# Net load of a three-state driver on an output port

# Read the library and the design
read_liberty $::env(VORCC_STA_LIBERTY)
read_verilog $::env(VORCC_STA_VERILOG)
link_design $::env(VORCC_STA_TOP)

# Load the port and report its net
set_load $::env(VORCC_STA_LOAD) [get_ports Z]
report_net -digits 8 Z
puts "sta finished"
