// clkbuf_8 with its output on a port

module clkbuf_8_top (A, X);
  input A;
  output X;

  sky130_fd_sc_hd__clkbuf_8 u1 (.A(A), .X(X));
endmodule
