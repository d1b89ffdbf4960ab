// Scan shift register feeding an adder, a multiplexer and an AND-OR-invert term

module scan_adder (clk, reset_b, scan_enable, scan_in, d, addend, select, result, scan_out, overlap_b);
  input clk;
  input reset_b;
  input scan_enable;
  input scan_in;
  input [3:0] d;
  input [3:0] addend;
  input select;
  output [4:0] result;
  output scan_out;
  output overlap_b;

  reg [3:0] stage;
  wire [4:0] sum;

  // Load d, or shift towards scan_out while scan_enable is high
  always @(posedge clk or negedge reset_b)
    if (!reset_b)
      stage <= 4'b0;
    else if (scan_enable)
      stage <= {stage[2:0], scan_in};
    else
      stage <= d;

  assign sum = stage + addend;
  assign result = select ? sum : {1'b0, d};
  assign scan_out = stage[3];
  assign overlap_b = !((stage[0] & addend[0]) | (stage[1] & addend[1]) | select);
endmodule
