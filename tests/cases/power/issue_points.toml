# Points at which the internal_power tables of lib/cells/tt were found to
# miss ngspice, written by hand. Each names its cell, and the bench of a cell
# takes its own points from this list beside its generated file. The values
# are the tables' own grid values, except clkbuf_8's 1.217 ns and 0.486 pF,
# which lie between grid points. fa_2's points load both outputs with 0.5 fF.

# Rise energy far below ngspice where the window closed on the load's charging current
[[point]]
cell = "sky130_fd_sc_hd__clkbuf_8"
pin = "A"
slew = 0.9879851
loads = { X = 0.909128 }

[[point]]
cell = "sky130_fd_sc_hd__clkbuf_8"
pin = "A"
slew = 0.122474
loads = { X = 0.260225 }

[[point]]
cell = "sky130_fd_sc_hd__clkbuf_8"
pin = "A"
slew = 0.282311
loads = { X = 0.260225 }

[[point]]
cell = "sky130_fd_sc_hd__clkbuf_8"
pin = "A"
slew = 1.217
loads = { X = 0.486 }

[[point]]
cell = "sky130_fd_sc_hd__mux2i_2"
pin = "S"
slew = 1.5
loads = { Y = 0.108042 }

[[point]]
cell = "sky130_fd_sc_hd__mux2i_2"
pin = "A1"
slew = 1.5
loads = { Y = 0.06903053 }

[[point]]
cell = "sky130_fd_sc_hd__a221oi_1"
pin = "A1"
slew = 1.5
loads = { Y = 0.0549416 }

[[point]]
cell = "sky130_fd_sc_hd__fa_2"
pin = "A"
slew = 0.122474
loads = { COUT = 0.0005, SUM = 0.0005 }

# An edge that moves both outputs of fa_2, written in full into both groups
[[point]]
cell = "sky130_fd_sc_hd__fa_2"
pin = "A"
slew = 0.01
loads = { COUT = 0.0005, SUM = 0.0005 }
