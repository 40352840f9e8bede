// First-order sigma-delta modulator with dithered rounding, from the filter word to a fine count.
module sigma_delta #(
  parameter int FracBits   = 12,
  parameter int IntBits    = 6,
  parameter int FineMax    = 32,
  parameter int DitherSeed = 1597334677, // LFSR state at the enable, nonzero
  parameter int Width      = IntBits + FracBits
) (
  input  logic               clk_i,
  input  logic               rst_ni,
  input  logic               enable_i, // low: accumulator cleared, integer part out
  input  logic [Width-1:0]   word_i,   // at most FineMax units
  output logic [IntBits-1:0] count_o
);

  localparam int LfsrBits = 31;

  logic [FracBits-1:0] acc_q;
  logic                round_q;  // rounding bit of the last edge
  logic [LfsrBits-1:0] lfsr_q;
  logic [FracBits:0]   acc_sum;
  logic [FracBits+1:0] round_sum;
  logic [1:0]          rounded;
  logic                round;
  logic [IntBits-1:0]  units;
  logic [IntBits+1:0]  count_full;
  logic                negative;

  // ROUNDING
  // The first-order loop alone leaves the DCO's phase on a grid of whole fine
  // units that turns with the word's fraction, and the bang-bang gain then
  // follows the fraction. The phase is rounded up or down at random instead:
  // the carry is also taken with the dither added, and the last edge's
  // rounding bit is taken back, so the mean count stays the word.
  assign acc_sum    = {1'b0, acc_q} + {1'b0, word_i[FracBits-1:0]};
  assign round_sum  = {2'b00, acc_q} + {2'b00, word_i[FracBits-1:0]} + {2'b00, lfsr_q[FracBits-1:0]};
  assign rounded    = round_sum[FracBits+1:FracBits];
  assign round      = rounded[1] | (rounded[0] & ~acc_sum[FracBits]);
  assign units      = word_i[Width-1:FracBits];
  assign count_full = {2'b00, units} + {{IntBits{1'b0}}, rounded} - {{IntBits+1{1'b0}}, round_q};
  assign negative   = count_full[IntBits+1];

  // The count leaves the bank's range only with the word at a clamp, where
  // the loop is open anyway.
  always_comb begin : decode
    if (!enable_i) begin
      count_o = units;
    end else if (negative) begin
      count_o = '0;
    end else if (count_full > (IntBits+2)'(FineMax)) begin
      count_o = IntBits'(FineMax);
    end else begin
      count_o = IntBits'(count_full);
    end
  end

  // LFSR
  // x^31 + x^3 + 1, advanced twelve steps an edge, so each edge takes twelve
  // fresh bits from the low end of the register.
  logic [FracBits-1:0] fresh;

  assign fresh = lfsr_q[FracBits-1:0] ^ lfsr_q[FracBits+2:3];

  always_ff @(posedge clk_i or negedge rst_ni) begin : accumulator
    if (!rst_ni) begin
      acc_q   <= '0;
      round_q <= 1'b0;
      lfsr_q  <= LfsrBits'(DitherSeed);
    end else if (!enable_i) begin
      acc_q   <= '0;
      round_q <= 1'b0;
      lfsr_q  <= LfsrBits'(DitherSeed);
    end else begin
      acc_q   <= acc_sum[FracBits-1:0];
      round_q <= round;
      lfsr_q  <= {fresh, lfsr_q[LfsrBits-1:FracBits]};
    end
  end

`ifndef SYNTHESIS
  initial begin : check_seed
    assert (LfsrBits'(DitherSeed) != '0) else $error("dither seed is zero");
  end

  always @(posedge clk_i) begin : check_count
    if (rst_ni) begin
      assert (count_o <= IntBits'(FineMax))
        else $error("fine count %0d above %0d", count_o, FineMax);
    end
  end
`endif

endmodule
