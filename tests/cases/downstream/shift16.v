module shift16 (input clk, input serial_in, output serial_out);
  reg [15:0] bits;
  always @(posedge clk) bits <= {bits[14:0], serial_in};
  assign serial_out = bits[15];
endmodule
