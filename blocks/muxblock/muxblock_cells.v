// Every romux CMOS row cell at every drive, instanced explicitly (synthesis may not pick them
// all), and a shared tri-state bus: six drivers, one enabled at a time, held by romux_keeper_1.
module muxblock_cells (
    input  wire [31:0] a,
    input  wire [11:0] s,
    input  wire [3:0]  oe_n,
    output wire        bus,
    output wire [15:0] y
);
  romux_tgmux2_1  u_tg2_1  (.A0(a[0]),  .A1(a[1]),  .S(s[0]),  .X(y[0]));
  romux_tgmux2_2  u_tg2_2  (.A0(a[2]),  .A1(a[3]),  .S(s[1]),  .X(y[1]));
  romux_tgmux2_4  u_tg2_4  (.A0(a[4]),  .A1(a[5]),  .S(s[2]),  .X(y[2]));
  romux_aoimux2_1 u_aoi_1  (.A0(a[6]),  .A1(a[7]),  .S(s[3]),  .X(y[3]));
  romux_aoimux2_2 u_aoi_2  (.A0(a[8]),  .A1(a[9]),  .S(s[4]),  .X(y[4]));
  romux_aoimux2_4 u_aoi_4  (.A0(a[10]), .A1(a[11]), .S(s[5]),  .X(y[5]));
  romux_fsmux2_1  u_fs_1   (.A0(a[12]), .A1(a[13]), .S(s[6]),  .X(y[6]));
  romux_fsmux2_2  u_fs_2   (.A0(a[14]), .A1(a[15]), .S(s[7]),  .X(y[7]));
  romux_tgmux4_1  u_tg4_1  (.A0(a[16]), .A1(a[17]), .A2(a[18]), .A3(a[19]),
                            .S0(s[8]),  .S1(s[9]),  .X(y[8]));
  romux_tgmux4_2  u_tg4_2  (.A0(a[20]), .A1(a[21]), .A2(a[22]), .A3(a[23]),
                            .S0(s[10]), .S1(s[11]), .X(y[9]));
  // bus drivers: driver k is enabled (TE_B low) when oe_n[0] is low and s[2:0] == k
  wire [5:0] te_b;
  genvar k;
  generate for (k = 0; k < 6; k = k + 1) begin : en
    assign te_b[k] = oe_n[0] | (s[2:0] != k);
  end endgenerate
  romux_tbufn_1   u_tb_1   (.A(a[24]), .TE_B(te_b[0]), .X(bus));
  romux_tbufn_2   u_tb_2   (.A(a[25]), .TE_B(te_b[1]), .X(bus));
  romux_tbufn_4   u_tb_4   (.A(a[26]), .TE_B(te_b[2]), .X(bus));
  romux_tinvn_1   u_ti_1   (.A(a[27]), .TE_B(te_b[3]), .Y(bus));
  romux_tinvn_2   u_ti_2   (.A(a[28]), .TE_B(te_b[4]), .Y(bus));
  romux_tinvn_4   u_ti_4   (.A(a[29]), .TE_B(te_b[5]), .Y(bus));
  romux_keeper_1  u_keep   (.Z(bus));
  assign y[15:10] = {a[31:30] ^ s[3:2], oe_n};
endmodule
