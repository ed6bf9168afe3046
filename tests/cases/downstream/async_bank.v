module async_bank (input clk, input reset_n, input set_n, input [3:0] d, output reg [3:0] q);
  always @(posedge clk or negedge reset_n or negedge set_n)
    if (!reset_n) q <= 4'b0;
    else if (!set_n) q <= 4'b1111;
    else q <= d;
endmodule
