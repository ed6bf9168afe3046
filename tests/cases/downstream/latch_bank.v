module latch_bank (input enable, input enable_low, input [3:0] d, output reg [3:0] q, output reg [3:0] q_low);
  always @* if (enable) q = d;
  always @* if (!enable_low) q_low = d;
endmodule
