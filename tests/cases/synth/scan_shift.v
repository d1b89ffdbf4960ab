// Scan shift register alone, whose every stage is a scan flip-flop

module scan_shift (clk, reset_b, scan_enable, scan_in, d, q);
  input clk;
  input reset_b;
  input scan_enable;
  input scan_in;
  input [7:0] d;
  output [7:0] q;

  reg [7:0] stage;

  always @(posedge clk or negedge reset_b)
    if (!reset_b)
      stage <= 8'b0;
    else if (scan_enable)
      stage <= {stage[6:0], scan_in};
    else
      stage <= d;

  assign q = stage;
endmodule
