// Yosys techmap: a 2:1 multiplexer cell ($_MUX_, Y = S ? B : A) onto romux_tgmux2_1.
// ABC never picks a romux mux on its own (a double-height mux2 is 72.6 um^2, four kit nand2
// are 29 um^2), so the mapping test places the muxes with muxcover + this map and lets
// abc -liberty map the rest.
module \$_MUX_ (A, B, S, Y);
  input A, B, S;
  output Y;
  romux_tgmux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule
