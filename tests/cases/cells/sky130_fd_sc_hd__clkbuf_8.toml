# sky130_fd_sc_hd__clkbuf_8 described as an inverter, which its netlist is not
cell = "sky130_fd_sc_hd__clkbuf_8"
window_kohm = 0.6
inputs = ["A"]

[[output]]
name = "X"
function = "!A"
