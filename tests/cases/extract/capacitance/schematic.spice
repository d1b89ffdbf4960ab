* kit-style schematic of the capacitance test cell
.subckt capcell A VGND VNB Y
X0 VGND A a_1_2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1_2 A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
