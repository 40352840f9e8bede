// First-order sigma-delta modulator with dithered rounding, from the filter word to a fine count.
module sigma_delta #(
  parameter int FracBits   = 12,
  parameter int IntBits    = 6,
  parameter int FineMax    = 32,
  parameter int Codes      = 9,          // candidate words, one for each TDC code
  parameter int DitherSeed = 1597334677, // LFSR state at the enable, nonzero
  parameter int Width      = IntBits + FracBits,
  parameter int SumBits    = Width + 3
) (
  input  logic                        clk_i,
  input  logic                        rst_ni,
  input  logic                        enable_i, // low: accumulator cleared, integer part out
  input  logic [Codes-1:0][SumBits-1:0] sums_i, // signed words before their clamp to 0 and FineMax
  input  logic [2:0]                  count_low_i,  // TDC ones in the lower half
  input  logic [2:0]                  count_high_i, // and in the upper half, which pick the count
  input  logic [2:0]                  state_low_i,  // the same from another copy of the
  input  logic [2:0]                  state_high_i, // capture, which pick the next state
  output logic [IntBits-1:0]          count_o
);

  localparam int LfsrBits = 31;

  logic [FracBits-1:0] acc_q;
  logic                round_q;  // rounding bit of the last edge
  logic [LfsrBits-1:0] lfsr_q;
  logic [FracBits:0]   dithered; // accumulator plus dither, ahead of the word

  logic [Codes-1:0][FracBits-1:0] acc_next;
  logic [Codes-1:0]               round_next;
  logic [Codes-1:0][IntBits-1:0]  counts;
  logic [Codes-1:0][FracBits:0]   next_state;
  logic [FracBits-1:0]            acc_d;
  logic                           round_d;

  // ROUNDING
  // The first-order loop alone leaves the DCO's phase on a grid of whole fine
  // units that turns with the word's fraction, and the bang-bang gain then
  // follows the fraction. The phase is rounded up or down at random instead:
  // the carry is also taken with the dither added, and the last edge's
  // rounding bit is taken back, so the mean count stays the word.
  //
  // Every candidate word is modulated, and the TDC's ones, which arrive on
  // the half-cycle path, only pick the count and the next state. The words
  // come unclamped. A clamped word (0 or FineMax units) has no fraction, so
  // its rounding is the dither's own carry, and the clamp is decided beside
  // the sums rather than ahead of them.
  localparam logic [SumBits-1:0] Ceiling = SumBits'(FineMax) << FracBits;

  logic                 carry_clamped; // rounding carry of a word without fraction
  logic [IntBits+1:0]   count_low;     // count of a word clamped to 0
  logic [IntBits+1:0]   count_high;    // and to FineMax

  assign dithered      = {1'b0, acc_q} + {1'b0, lfsr_q[FracBits-1:0]};
  assign carry_clamped = dithered[FracBits];
  assign count_low     = {{IntBits+1{1'b0}}, carry_clamped} - {{IntBits+1{1'b0}}, round_q};
  assign count_high    = (IntBits+2)'(FineMax) + {{IntBits+1{1'b0}}, carry_clamped} -
                         {{IntBits+1{1'b0}}, round_q};

  for (genvar k = 0; k < Codes; k++) begin : candidate
    logic [SumBits-1:0]  sum;
    logic                low;
    logic                high;
    logic [FracBits-1:0] fraction;
    logic [IntBits-1:0]  units;
    logic [FracBits:0]   acc_sum;
    logic [FracBits+1:0] round_sum;
    logic [1:0]          rounded;
    logic [IntBits+1:0]  count_full;

    assign sum        = sums_i[k];
    assign low        = sum[SumBits-1];
    assign high       = !low && sum > Ceiling;
    assign fraction   = sum[FracBits-1:0];
    assign units      = sum[Width-1:FracBits];
    assign acc_sum    = {1'b0, acc_q} + {1'b0, fraction};
    assign round_sum  = {1'b0, dithered} + {2'b00, fraction};
    assign rounded    = round_sum[FracBits+1:FracBits];
    assign count_full = {2'b00, units} + {{IntBits{1'b0}}, rounded} - {{IntBits+1{1'b0}}, round_q};

    assign acc_next[k]   = (low || high) ? acc_q : acc_sum[FracBits-1:0];
    assign round_next[k] = (low || high) ? carry_clamped :
                                           rounded[1] | (rounded[0] & ~acc_sum[FracBits]);

    // The count leaves the bank's range only with the word at a clamp,
    // where the loop is open anyway.
    assign counts[k] = !enable_i ? (low ? '0 : high ? IntBits'(FineMax) : units) :
                       low       ? (count_low[IntBits+1] ? '0 : IntBits'(count_low)) :
                       high      ? (count_high > (IntBits+2)'(FineMax) ? IntBits'(FineMax)
                                                                        : IntBits'(count_high)) :
                       count_full[IntBits+1]              ? '0 :
                       count_full > (IntBits+2)'(FineMax) ? IntBits'(FineMax) :
                                                            IntBits'(count_full);
  end

  for (genvar k = 0; k < Codes; k++) begin : state
    assign next_state[k] = {round_next[k], acc_next[k]};
  end

  code_pick #(.Width(IntBits)) u_pick_count (
    .candidates_i(counts),
    .low_i       (count_low_i),
    .high_i      (count_high_i),
    .pick_o      (count_o)
  );

  code_pick #(.Width(FracBits + 1)) u_pick_state (
    .candidates_i(next_state),
    .low_i       (state_low_i),
    .high_i      (state_high_i),
    .pick_o      ({round_d, acc_d})
  );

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
      acc_q   <= acc_d;
      round_q <= round_d;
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
