// romux cell models, generated from cells/*/*.yaml by `make verilog` (romux/verilog.py);
// do not edit. Specify figures in ns (typ:typ:slow) from the delay bench romux/dynamic.py
// (10 fF load, 100 ps input ramp) until a Liberty view exists.
`timescale 1ns/1ps

// romux_aoimux2_1: logic, X = A1 if S else A0
module romux_aoimux2_1 (A0, A1, S, X, VDD, VSS);
  input A0;
  input A1;
  input S;
  output X;
  inout VDD;
  inout VSS;
  assign X = (S ? A1 : A0);
  specify
    (A0 => X) = (0.1323:0.1323:0.1999);   // data-arc figure of the delay bench
    (A1 => X) = (0.1323:0.1323:0.1999);   // same figure as the data arc (bench measures that one)
    (S => X) = (0.1323:0.1323:0.1999);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_aoimux2_2: logic, X = A1 if S else A0
module romux_aoimux2_2 (A0, A1, S, X, VDD, VSS);
  input A0;
  input A1;
  input S;
  output X;
  inout VDD;
  inout VSS;
  assign X = (S ? A1 : A0);
  specify
    (A0 => X) = (0.1318:0.1318:0.1978);   // data-arc figure of the delay bench
    (A1 => X) = (0.1318:0.1318:0.1978);   // same figure as the data arc (bench measures that one)
    (S => X) = (0.1318:0.1318:0.1978);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_aoimux2_4: logic, X = A1 if S else A0
module romux_aoimux2_4 (A0, A1, S, X, VDD, VSS);
  input A0;
  input A1;
  input S;
  output X;
  inout VDD;
  inout VSS;
  assign X = (S ? A1 : A0);
  specify
    (A0 => X) = (0.1514:0.1514:0.2275);   // data-arc figure of the delay bench
    (A1 => X) = (0.1514:0.1514:0.2275);   // same figure as the data arc (bench measures that one)
    (S => X) = (0.1514:0.1514:0.2275);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_c2scl: c2scl, X = A
module romux_c2scl (A, X_P, X_N, VBN1, VBN2, VBP, VDD, VSS);
  input A;
  output X_P;
  output X_N;
  inout VBN1;
  inout VBN2;
  inout VBP;
  inout VDD;
  inout VSS;
  wire X = A;
  assign X_P = X;
  assign X_N = ~X;
  specify
    (A => X_P) = (0);   // not measured by the delay bench yet
    (A => X_N) = (0);   // not measured by the delay bench yet
  endspecify
endmodule

// romux_fsmux2_1: logic, X = A1 if S else A0
module romux_fsmux2_1 (A0, A1, S, X, VDD, VSS);
  input A0;
  input A1;
  input S;
  output X;
  inout VDD;
  inout VSS;
  assign X = (S ? A1 : A0);
  specify
    (A0 => X) = (0.3961:0.3961:0.6669);   // data-arc figure of the delay bench
    (A1 => X) = (0.3961:0.3961:0.6669);   // same figure as the data arc (bench measures that one)
    (S => X) = (0.3961:0.3961:0.6669);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_fsmux2_2: logic, X = A1 if S else A0
module romux_fsmux2_2 (A0, A1, S, X, VDD, VSS);
  input A0;
  input A1;
  input S;
  output X;
  inout VDD;
  inout VSS;
  assign X = (S ? A1 : A0);
  specify
    (A0 => X) = (0.4359:0.4359:0.7399);   // data-arc figure of the delay bench
    (A1 => X) = (0.4359:0.4359:0.7399);   // same figure as the data arc (bench measures that one)
    (S => X) = (0.4359:0.4359:0.7399);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_keeper_1: keeper, no logic
/* verilator lint_off UNOPTFLAT */   // the hold loop is the keeper
module romux_keeper_1 (Z, VDD, VSS);
  inout Z;
  inout VDD;
  inout VSS;
  reg held;
  initial held = 1'bz;
  always @(Z) if (Z === 1'b0 || Z === 1'b1) held = Z;
  assign (weak0, weak1) Z = held;   // weak hold of the last driven level
endmodule
/* verilator lint_on UNOPTFLAT */

// romux_pgtbufn_1: tristate, X = A, enabled when not TE_B and not SLEEP
module romux_pgtbufn_1 (A, TE_B, SLEEP, X, VDD, VSS);
  input A;
  input TE_B;
  input SLEEP;
  output X;
  inout VDD;
  inout VSS;
  wire X_en = (~TE_B & ~SLEEP);
  bufif1 (X, A, X_en);
  specify
    (A => X) = (0.4224:0.4224:0.6643);   // data-arc figure of the delay bench
    (TE_B => X) = (0.4224:0.4224:0.6643);   // same figure as the data arc (bench measures that one)
    (SLEEP => X) = (0.4224:0.4224:0.6643);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_pgtbufn_2: tristate, X = A, enabled when not TE_B and not SLEEP
module romux_pgtbufn_2 (A, TE_B, SLEEP, X, VDD, VSS);
  input A;
  input TE_B;
  input SLEEP;
  output X;
  inout VDD;
  inout VSS;
  wire X_en = (~TE_B & ~SLEEP);
  bufif1 (X, A, X_en);
  specify
    (A => X) = (0.4318:0.4318:0.6607);   // data-arc figure of the delay bench
    (TE_B => X) = (0.4318:0.4318:0.6607);   // same figure as the data arc (bench measures that one)
    (SLEEP => X) = (0.4318:0.4318:0.6607);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_scl2c: scl2c, X = A
module romux_scl2c (A_P, A_N, SLEEP, X, VBN1, VBN2, VDD, VSS);
  input A_P;
  input A_N;
  input SLEEP;
  output X;
  inout VBN1;
  inout VBN2;
  inout VDD;
  inout VSS;
  wire A = (A_P ^ A_N) ? A_P : 1'bx;   // differential input
  assign X = SLEEP ? 1'b0 : A;
  specify
    (A_P => X) = (0);   // not measured by the delay bench yet
    (SLEEP => X) = (0);   // not measured by the delay bench yet
  endspecify
endmodule

// romux_sclbias: bias, no logic
/* verilator lint_off UNUSEDSIGNAL */   // analog cell: pins without logic
module romux_sclbias (IREF, VSW, SLEEP, VBN1, VBN2, VBP, VDD, VSS);
  input IREF;
  input VSW;
  input SLEEP;
  inout VBN1;
  inout VBN2;
  inout VBP;
  inout VDD;
  inout VSS;
endmodule
/* verilator lint_on UNUSEDSIGNAL */

// romux_sclmux2: stscl, X = A1 if S else A0
module romux_sclmux2 (A0_P, A0_N, A1_P, A1_N, S_P, S_N, X_P, X_N, VBN1, VBN2, VBP, VDD, VSS);
  input A0_P;
  input A0_N;
  input A1_P;
  input A1_N;
  input S_P;
  input S_N;
  output X_P;
  output X_N;
  inout VBN1;
  inout VBN2;
  inout VBP;
  inout VDD;
  inout VSS;
  wire A0 = (A0_P ^ A0_N) ? A0_P : 1'bx;   // differential input
  wire A1 = (A1_P ^ A1_N) ? A1_P : 1'bx;   // differential input
  wire S = (S_P ^ S_N) ? S_P : 1'bx;   // differential input
  wire X = (S ? A1 : A0);
  assign X_P = X;
  assign X_N = ~X;
  specify
    (A0_P => X_P) = (280.7410:280.7410:279.0860);   // data-arc figure of the delay bench
    (A0_P => X_N) = (280.7410:280.7410:279.0860);   // data-arc figure of the delay bench
    (A1_P => X_P) = (280.7410:280.7410:279.0860);   // same figure as the data arc (bench measures that one)
    (A1_P => X_N) = (280.7410:280.7410:279.0860);   // same figure as the data arc (bench measures that one)
    (S_P => X_P) = (280.7410:280.7410:279.0860);   // same figure as the data arc (bench measures that one)
    (S_P => X_N) = (280.7410:280.7410:279.0860);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_sclmux4: stscl, X = [A0, A1, A2, A3][2*S1 + S0]
module romux_sclmux4 (A0_P, A0_N, A1_P, A1_N, A2_P, A2_N, A3_P, A3_N, S0_P, S0_N, S1_P, S1_N, X_P, X_N, VBN1, VBN2, VBP, VDD, VSS);
  input A0_P;
  input A0_N;
  input A1_P;
  input A1_N;
  input A2_P;
  input A2_N;
  input A3_P;
  input A3_N;
  input S0_P;
  input S0_N;
  input S1_P;
  input S1_N;
  output X_P;
  output X_N;
  inout VBN1;
  inout VBN2;
  inout VBP;
  inout VDD;
  inout VSS;
  wire A0 = (A0_P ^ A0_N) ? A0_P : 1'bx;   // differential input
  wire A1 = (A1_P ^ A1_N) ? A1_P : 1'bx;   // differential input
  wire A2 = (A2_P ^ A2_N) ? A2_P : 1'bx;   // differential input
  wire A3 = (A3_P ^ A3_N) ? A3_P : 1'bx;   // differential input
  wire S0 = (S0_P ^ S0_N) ? S0_P : 1'bx;   // differential input
  wire S1 = (S1_P ^ S1_N) ? S1_P : 1'bx;   // differential input
  wire X = ((2 * S1 + S0) == 0 ? A0 : ((2 * S1 + S0) == 1 ? A1 : ((2 * S1 + S0) == 2 ? A2 : A3)));
  assign X_P = X;
  assign X_N = ~X;
  specify
    (A0_P => X_P) = (0);   // not measured by the delay bench yet
    (A0_P => X_N) = (0);   // not measured by the delay bench yet
    (A1_P => X_P) = (0);   // not measured by the delay bench yet
    (A1_P => X_N) = (0);   // not measured by the delay bench yet
    (A2_P => X_P) = (0);   // not measured by the delay bench yet
    (A2_P => X_N) = (0);   // not measured by the delay bench yet
    (A3_P => X_P) = (0);   // not measured by the delay bench yet
    (A3_P => X_N) = (0);   // not measured by the delay bench yet
    (S0_P => X_P) = (0);   // not measured by the delay bench yet
    (S0_P => X_N) = (0);   // not measured by the delay bench yet
    (S1_P => X_P) = (0);   // not measured by the delay bench yet
    (S1_P => X_N) = (0);   // not measured by the delay bench yet
  endspecify
endmodule

// romux_tbufn_1: tristate, X = A, enabled when not TE_B
module romux_tbufn_1 (A, TE_B, X, VDD, VSS);
  input A;
  input TE_B;
  output X;
  inout VDD;
  inout VSS;
  bufif0 (X, A, TE_B);
  specify
    (A => X) = (0.1400:0.1400:0.2091);   // data-arc figure of the delay bench
    (TE_B => X) = (0.1400:0.1400:0.2091);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_tbufn_2: tristate, X = A, enabled when not TE_B
module romux_tbufn_2 (A, TE_B, X, VDD, VSS);
  input A;
  input TE_B;
  output X;
  inout VDD;
  inout VSS;
  bufif0 (X, A, TE_B);
  specify
    (A => X) = (0.1255:0.1255:0.1842);   // data-arc figure of the delay bench
    (TE_B => X) = (0.1255:0.1255:0.1842);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_tbufn_4: tristate, X = A, enabled when not TE_B
module romux_tbufn_4 (A, TE_B, X, VDD, VSS);
  input A;
  input TE_B;
  output X;
  inout VDD;
  inout VSS;
  bufif0 (X, A, TE_B);
  specify
    (A => X) = (0.1390:0.1390:0.2045);   // data-arc figure of the delay bench
    (TE_B => X) = (0.1390:0.1390:0.2045);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_tgmux2_1: logic, X = A1 if S else A0
module romux_tgmux2_1 (A0, A1, S, X, VDD, VSS);
  input A0;
  input A1;
  input S;
  output X;
  inout VDD;
  inout VSS;
  assign X = (S ? A1 : A0);
  specify
    (A0 => X) = (0.1407:0.1407:0.2133);   // data-arc figure of the delay bench
    (A1 => X) = (0.1407:0.1407:0.2133);   // same figure as the data arc (bench measures that one)
    (S => X) = (0.1407:0.1407:0.2133);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_tgmux2_2: logic, X = A1 if S else A0
module romux_tgmux2_2 (A0, A1, S, X, VDD, VSS);
  input A0;
  input A1;
  input S;
  output X;
  inout VDD;
  inout VSS;
  assign X = (S ? A1 : A0);
  specify
    (A0 => X) = (0.1450:0.1450:0.2192);   // data-arc figure of the delay bench
    (A1 => X) = (0.1450:0.1450:0.2192);   // same figure as the data arc (bench measures that one)
    (S => X) = (0.1450:0.1450:0.2192);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_tgmux2_4: logic, X = A1 if S else A0
module romux_tgmux2_4 (A0, A1, S, X, VDD, VSS);
  input A0;
  input A1;
  input S;
  output X;
  inout VDD;
  inout VSS;
  assign X = (S ? A1 : A0);
  specify
    (A0 => X) = (0.1731:0.1731:0.2628);   // data-arc figure of the delay bench
    (A1 => X) = (0.1731:0.1731:0.2628);   // same figure as the data arc (bench measures that one)
    (S => X) = (0.1731:0.1731:0.2628);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_tgmux4_1: logic, X = [A0, A1, A2, A3][2*S1 + S0]
module romux_tgmux4_1 (A0, A1, A2, A3, S0, S1, X, VDD, VSS);
  input A0;
  input A1;
  input A2;
  input A3;
  input S0;
  input S1;
  output X;
  inout VDD;
  inout VSS;
  assign X = ((2 * S1 + S0) == 0 ? A0 : ((2 * S1 + S0) == 1 ? A1 : ((2 * S1 + S0) == 2 ? A2 : A3)));
  specify
    (A0 => X) = (0.2026:0.2026:0.3171);   // data-arc figure of the delay bench
    (A1 => X) = (0.2026:0.2026:0.3171);   // same figure as the data arc (bench measures that one)
    (A2 => X) = (0.2026:0.2026:0.3171);   // same figure as the data arc (bench measures that one)
    (A3 => X) = (0.2026:0.2026:0.3171);   // same figure as the data arc (bench measures that one)
    (S0 => X) = (0.2026:0.2026:0.3171);   // same figure as the data arc (bench measures that one)
    (S1 => X) = (0.2026:0.2026:0.3171);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_tgmux4_2: logic, X = [A0, A1, A2, A3][2*S1 + S0]
module romux_tgmux4_2 (A0, A1, A2, A3, S0, S1, X, VDD, VSS);
  input A0;
  input A1;
  input A2;
  input A3;
  input S0;
  input S1;
  output X;
  inout VDD;
  inout VSS;
  assign X = ((2 * S1 + S0) == 0 ? A0 : ((2 * S1 + S0) == 1 ? A1 : ((2 * S1 + S0) == 2 ? A2 : A3)));
  specify
    (A0 => X) = (0.2115:0.2115:0.3302);   // data-arc figure of the delay bench
    (A1 => X) = (0.2115:0.2115:0.3302);   // same figure as the data arc (bench measures that one)
    (A2 => X) = (0.2115:0.2115:0.3302);   // same figure as the data arc (bench measures that one)
    (A3 => X) = (0.2115:0.2115:0.3302);   // same figure as the data arc (bench measures that one)
    (S0 => X) = (0.2115:0.2115:0.3302);   // same figure as the data arc (bench measures that one)
    (S1 => X) = (0.2115:0.2115:0.3302);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_tinvn_1: tristate, Y = not A, enabled when not TE_B
module romux_tinvn_1 (A, TE_B, Y, VDD, VSS);
  input A;
  input TE_B;
  output Y;
  inout VDD;
  inout VSS;
  notif0 (Y, A, TE_B);
  specify
    (A => Y) = (0.1055:0.1055:0.1578);   // data-arc figure of the delay bench
    (TE_B => Y) = (0.1055:0.1055:0.1578);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_tinvn_2: tristate, Y = not A, enabled when not TE_B
module romux_tinvn_2 (A, TE_B, Y, VDD, VSS);
  input A;
  input TE_B;
  output Y;
  inout VDD;
  inout VSS;
  notif0 (Y, A, TE_B);
  specify
    (A => Y) = (0.0810:0.0810:0.1189);   // data-arc figure of the delay bench
    (TE_B => Y) = (0.0810:0.0810:0.1189);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule

// romux_tinvn_4: tristate, Y = not A, enabled when not TE_B
module romux_tinvn_4 (A, TE_B, Y, VDD, VSS);
  input A;
  input TE_B;
  output Y;
  inout VDD;
  inout VSS;
  notif0 (Y, A, TE_B);
  specify
    (A => Y) = (0.0618:0.0618:0.0883);   // data-arc figure of the delay bench
    (TE_B => Y) = (0.0618:0.0618:0.0883);   // same figure as the data arc (bench measures that one)
  endspecify
endmodule
