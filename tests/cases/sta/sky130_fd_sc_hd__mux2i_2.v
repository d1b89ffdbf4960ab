// mux2i_2 with its output on a port

module mux2i_2_top (A0, A1, S, Y);
  input A0;
  input A1;
  input S;
  output Y;

  sky130_fd_sc_hd__mux2i_2 u1 (.A0(A0), .A1(A1), .S(S), .Y(Y));
endmodule
