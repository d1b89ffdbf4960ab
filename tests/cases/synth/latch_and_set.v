// A latch and a flip-flop with asynchronous set, which no library of the project holds

module latch_and_set (clk, set_b, gate, d, latched, flopped);
  input clk;
  input set_b;
  input gate;
  input d;
  output reg latched;
  output reg flopped;

  always @*
    if (gate)
      latched = d;

  always @(posedge clk or negedge set_b)
    if (!set_b)
      flopped <= 1'b1;
    else
      flopped <= d;
endmodule
