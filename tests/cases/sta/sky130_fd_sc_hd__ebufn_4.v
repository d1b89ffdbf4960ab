// ebufn_4 with its three-state output on a port

module ebufn_4_top (A, TE_B, Z);
  input A;
  input TE_B;
  output Z;

  sky130_fd_sc_hd__ebufn_4 u1 (.A(A), .TE_B(TE_B), .Z(Z));
endmodule
