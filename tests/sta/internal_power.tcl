# Internal power of one instance with one input toggling

# Read the library and the design
read_liberty $::env(VORCC_STA_LIBERTY)
read_verilog $::env(VORCC_STA_VERILOG)
link_design $::env(VORCC_STA_TOP)

# Drive the toggling input and load every output
set related [get_ports $::env(VORCC_STA_RELATED)]
set_input_transition $::env(VORCC_STA_SLEW) $related
foreach {port load} $::env(VORCC_STA_LOADS) {
  set_load $load [get_ports $port]
}

# Hold the side inputs. OpenSTA 3.1.0 propagates activity from the duty that
# set_power_activity gives and ignores case analysis, so each held input also
# gets no transitions and its level as its duty.
foreach {port level} $::env(VORCC_STA_HELD) {
  set_case_analysis $level [get_ports $port]
  set_power_activity -input_ports [get_ports $port] -density 0 -duty $level
}

# Leave the random side inputs high half the time, with no transitions
foreach port $::env(VORCC_STA_RANDOM) {
  set_power_activity -input_ports [get_ports $port] -density 0 -duty 0.5
}

# Toggle the related input and report the instance
set_power_activity -input_ports $related -density $::env(VORCC_STA_DENSITY) -duty 0.5
report_power -instances [get_cells u1] -digits 8
puts "sta finished"
