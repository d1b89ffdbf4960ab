// fa_2 with every pin on a port, so that each output carries its own load

module fa_2_power (A, B, CIN, COUT, SUM);
  input A;
  input B;
  input CIN;
  output COUT;
  output SUM;

  sky130_fd_sc_hd__fa_2 u1 (.A(A), .B(B), .CIN(CIN), .COUT(COUT), .SUM(SUM));
endmodule
