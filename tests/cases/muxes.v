// Mux-rich RTL for the Liberty mapping test: 2:1 selections, a 4:1 tree and a mux chain.
module muxes (input [3:0] a, input [3:0] b, input [1:0] s, input t, output [3:0] y, output z, output w);
  assign y = t ? a : b;                 // four 2:1 muxes
  assign z = s[1] ? (s[0] ? a[3] : a[2]) : (s[0] ? a[1] : a[0]);   // 4:1 as a 2:1 tree
  assign w = s[0] ? (t ? b[0] : b[1]) : (t ? b[2] : b[3]);
endmodule
