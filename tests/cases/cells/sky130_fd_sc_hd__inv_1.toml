# sky130_fd_sc_hd__inv_1, described correctly
cell = "sky130_fd_sc_hd__inv_1"
window_kohm = 6
inputs = ["A"]

[[output]]
name = "Y"
function = "!A"
