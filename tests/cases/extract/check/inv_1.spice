* inv_1 with a few parasitics, written for the checker tests

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 VGND VGND.t0 167
R1 Y Y.t0 153
R2 Y Y.t1 236
R3 VPWR VPWR.t0 265
R4 A A.t0 317
R5 A A.t1 389
C0 Y VNB 0.19f
C1 A VNB 0.16f
C2 Y A 0.05f
.ends
