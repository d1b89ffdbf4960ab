* kit-style schematic of the test cell
.subckt testcell A VGND VNB Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
