# Delay calculators on an RC load

# Read the library, the design and its parasitics
read_liberty $::env(VORCC_STA_LIBERTY)
read_verilog $::env(VORCC_STA_VERILOG)
link_design $::env(VORCC_STA_TOP)
read_spef $::env(VORCC_STA_SPEF)

# Constrain every port to a virtual clock, and a flip-flop's clock port to a
# clock of its own. The clock is propagated, because OpenSTA gives an ideal
# clock's register pins no slew, and clear arcs are timed only when enabled.
create_clock -name virtual -period 10
set clock_ports {}
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin is_register_clock]} {
    foreach port [get_ports -quiet [get_full_name [get_nets -of_objects $pin]]] { lappend clock_ports $port }
  }
}
if {[llength $clock_ports] > 0} {
  create_clock -name clock -period 10 $clock_ports
  set_propagated_clock [get_clocks clock]
  set sta_preset_clear_arcs_enabled 1
}
set data_ports [all_inputs -no_clocks]
set_input_delay 0 -clock virtual $data_ports
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(VORCC_STA_SLEW) [all_inputs]
set_delay_calculator $::env(VORCC_STA_CALCULATOR)

# Find the output port and the pin that drives it
set port [all_outputs]
# A three-state output's pin is tristate, not output
set driver {}
foreach pin [get_pins -of_objects [get_nets [get_full_name $port]]] {
  if {[lsearch -exact {output tristate} [get_property $pin direction]] >= 0} {
    lappend driver $pin
  }
}
if {[llength $port] != 1 || [llength $driver] != 1} {
  error "expected one output port and one driving pin"
}
puts "driver [get_full_name $driver]"
report_net -digits 5 [get_full_name $port]

# Report both output edges
report_checks -rise_to $port -fields {slew input_pins} -digits 5
report_checks -fall_to $port -fields {slew input_pins} -digits 5
report_arrival -digits 5 $driver
report_slews -digits 5 $driver
puts "sta finished"
