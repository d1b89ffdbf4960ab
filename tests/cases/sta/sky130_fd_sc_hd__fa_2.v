// fa_2 with SUM on a port and COUT open

module fa_2_top (A, B, CIN, SUM);
  input A;
  input B;
  input CIN;
  output SUM;

  sky130_fd_sc_hd__fa_2 u1 (.A(A), .B(B), .CIN(CIN), .COUT(), .SUM(SUM));
endmodule
