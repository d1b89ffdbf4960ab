// a221oi_1 with its output on a port

module a221oi_1_top (A1, A2, B1, B2, C1, Y);
  input A1;
  input A2;
  input B1;
  input B2;
  input C1;
  output Y;

  sky130_fd_sc_hd__a221oi_1 u1 (.A1(A1), .A2(A2), .B1(B1), .B2(B2), .C1(C1), .Y(Y));
endmodule
