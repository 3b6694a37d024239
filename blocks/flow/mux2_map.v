// Yosys techmap for blocks: every 2:1 selection ($_MUX_, Y = S ? B : A) onto a romux mux2.
// abc -liberty alone never picks a double-height mux2 against the kit's smaller gates on area,
// so the blocks place their muxes with this map and let abc map the rest.
module \$_MUX_ (A, B, S, Y);
  input A, B, S;
  output Y;
  romux_tgmux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule
