// Registers, inverters and a constant for the platform's flow test
module registers (clk, din, dout, version);
  input clk;
  input [1:0] din;
  output [1:0] dout;
  output [1:0] version;

  reg [1:0] first;
  reg [1:0] second;

  always @(posedge clk) begin
    first <= ~din;
    second <= first;
  end

  assign dout = ~second;
  assign version = 2'b10;
endmodule
