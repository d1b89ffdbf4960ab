# Read one cell file alone and find its cell in it

read_liberty $::env(VORCC_STA_LIBERTY)
set found [get_lib_cells -quiet */$::env(VORCC_STA_CELL)]
if {[llength $found] != 1} {
  puts "Error: [llength $found] cells named $::env(VORCC_STA_CELL) in $::env(VORCC_STA_LIBERTY)"
}
puts "sta finished"
