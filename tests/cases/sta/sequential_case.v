// The made-up scan flip-flop of the sequential case library, every pin on a port

module sequential_case (CLK, D, SCD, SCE, RESET_B, Q);
  input CLK;
  input D;
  input SCD;
  input SCE;
  input RESET_B;
  output Q;

  case_sdfrtp u1 (.CLK(CLK), .D(D), .SCD(SCD), .SCE(SCE), .RESET_B(RESET_B), .Q(Q));
endmodule
