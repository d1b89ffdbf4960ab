# CCS delay of many instances at their own slew and load

# Read the library, the design and its parasitics
read_liberty $::env(VORCC_STA_LIBERTY)
read_verilog $::env(VORCC_STA_VERILOG)
link_design $::env(VORCC_STA_TOP)
read_spef $::env(VORCC_STA_SPEF)

# Constrain every port to a virtual clock
create_clock -name virtual -period 20
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

# Set each input port's own transition
source $::env(VORCC_STA_SLEWS)
set_delay_calculator ccs_ceff

# Report the rise and fall path of every output port
set endpoints [llength [all_outputs]]
puts "endpoints $endpoints"
report_checks -group_path_count [expr {2 * $endpoints}] -endpoint_path_count 2 \
  -fields {capacitance slew input_pins} -digits 9
puts "sta finished"
