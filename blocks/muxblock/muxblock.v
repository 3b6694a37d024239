// muxblock: a small mux-heavy datapath for the romux routed-block proof.
// Four lanes; each lane registers eight data bits and a 3-bit select, picks one bit by an
// 8:1 and one by a 4:1 mux, and drives a shared 4-lane tri-state bus held by a bus keeper.
// Synthesis maps the behavioural muxes onto the romux Liberty; cells that synthesis does
// not pick are instanced in muxblock_cells (every romux row cell at every drive).
module muxblock (
    input  wire        clk,
    input  wire [31:0] d,      // 4 lanes x 8 bits
    input  wire [11:0] sel,    // 4 lanes x 3 bits
    input  wire [3:0]  oe_n,   // bus enables, active low (one lane at a time)
    output reg  [3:0]  q8,     // registered 8:1 per lane
    output reg  [3:0]  q4,     // registered 4:1 per lane
    output reg         qbus,   // registered shared bus
    output reg  [15:0] qcells  // registered outputs of the explicit cell instances
);
  reg [31:0] dr;
  reg [11:0] sr;
  reg [3:0]  oer;
  always @(posedge clk) begin
    dr <= d; sr <= sel; oer <= oe_n;
  end
  wire bus;
  wire [15:0] c;
  genvar i;
  generate for (i = 0; i < 4; i = i + 1) begin : lane
    wire [7:0] x = dr[8*i +: 8];
    wire [2:0] s = sr[3*i +: 3];
    always @(posedge clk) begin
      q8[i] <= x[s];
      q4[i] <= x[{s[1], s[0]}] ^ x[4 + {s[2], s[1]}];
    end
  end endgenerate
  muxblock_cells cells (.a(dr), .s(sr), .oe_n(oer), .bus(bus), .y(c));
  always @(posedge clk) begin
    qbus <= bus; qcells <= c;
  end
endmodule
