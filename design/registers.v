// A small registered design for the slack study: a 16-bit LFSR, an 8-bit adder from registers to
// registers, and a 4-stage shift register whose stage k takes its clock through k chains of buf_1,
// so that each of its hold checks sees one chain's delay as skew.
module registers #(
  // buf_1 a chain, set once from the first slack run (2026-12-22, on 3b99649 with the design's
  // first files): with six, method a's hold slack on the shift register at ff_125C_1v95 was -177 ps,
  // with three +21 ps
  parameter CHAIN = 3
) (
  input  wire        clk,
  input  wire        load,
  input  wire [15:0] seed,
  input  wire [7:0]  a_in,
  input  wire [7:0]  b_in,
  input  wire        shift_in,
  output wire [15:0] lfsr_out,
  output wire [7:0]  sum_out,
  output wire        shift_out
);

  // LFSR, taps 16, 14, 13, 11
  reg [15:0] lfsr;
  always @(posedge clk)
    if (load)
      lfsr <= seed;
    else
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
  assign lfsr_out = lfsr;

  // adder, registers to registers
  reg [7:0] a, b, sum;
  always @(posedge clk) begin
    a <= a_in;
    b <= b_in;
    sum <= a + b;
  end
  assign sum_out = sum;

  // clock chains of the shift register
  wire [3 * CHAIN:0] tap;
  assign tap[0] = clk;
  genvar i;
  generate
    for (i = 0; i < 3 * CHAIN; i = i + 1) begin : chain
      (* keep *) sky130_fd_sc_hd__buf_1 buffer (.A(tap[i]), .X(tap[i + 1]));
    end
  endgenerate

  // shift register, stage k clocked after k chains
  reg [3:0] stage;
  always @(posedge tap[0]) stage[0] <= shift_in;
  always @(posedge tap[CHAIN]) stage[1] <= stage[0];
  always @(posedge tap[2 * CHAIN]) stage[2] <= stage[1];
  always @(posedge tap[3 * CHAIN]) stage[3] <= stage[2];
  assign shift_out = stage[3];

endmodule
