// pinblock: the smallest block that routes to a romux cell's pins; the planted-damage runs
// (a LEF pin moved off its shape) use it, so a damaged flow costs seconds, not the muxblock.
module pinblock (
    input  wire clk,
    input  wire [2:0] d,
    output reg  q
);
  reg [2:0] r;
  wire x;
  always @(posedge clk) begin r <= d; q <= x; end
  romux_tgmux2_1 u_mux (.A0(r[0]), .A1(r[1]), .S(r[2]), .X(x));
endmodule
