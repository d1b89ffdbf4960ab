// The made-up two-output cell of the internal power case library, every pin on a port

module internal_power_case (A, B, X, Y);
  input A;
  input B;
  output X;
  output Y;

  case_fanout u1 (.A(A), .B(B), .X(X), .Y(Y));
endmodule
