// sdfrtp_1 with its output on a port, clocked from CLK

module sdfrtp_1_top (CLK, D, RESET_B, SCD, SCE, Q);
  input CLK, D, RESET_B, SCD, SCE;
  output Q;

  sky130_fd_sc_hd__sdfrtp_1 u1 (.CLK(CLK), .D(D), .RESET_B(RESET_B), .SCD(SCD), .SCE(SCE), .Q(Q));
endmodule
