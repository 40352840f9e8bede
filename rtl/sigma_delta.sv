// First-order sigma-delta modulator with dithered rounding, from the filter word to a fine count.
module sigma_delta #(
  parameter int FracBits   = 12,
  parameter int IntBits    = 6,
  parameter int FineMax    = 32,
  parameter int DitherSeed = 1597334677, // LFSR state at the enable, nonzero
  parameter int Width      = IntBits + FracBits,
  parameter int SumBits    = Width + 3
) (
  input  logic                      clk_i,
  input  logic                      rst_ni,
  input  logic                      enable_i, // low: accumulator cleared, integer part out
  input  logic signed [SumBits-1:0] base_i,   // word without its P term, from registers
  input  logic signed [SumBits-1:0] p_term_i, // word = clamp(base_i + p_term_i) to 0 .. FineMax
  output logic [IntBits-1:0]        count_o
);

  localparam int LfsrBits = 31;
  localparam logic signed [SumBits-1:0] Ceiling = SumBits'(FineMax) <<< FracBits;

  logic [FracBits-1:0] acc_q;
  logic                round_q;  // rounding bit of the last edge
  logic [LfsrBits-1:0] lfsr_q;

  // ROUNDING
  // The first-order loop alone leaves the DCO's phase on a grid of whole fine
  // units that turns with the word's fraction, and the bang-bang gain then
  // follows the fraction. The phase is rounded up or down at random instead:
  // the carry is also taken with the dither added, and the last edge's
  // rounding bit is taken back, so the mean count stays the word.
  logic signed [SumBits-1:0] sum;
  logic                      low;
  logic                      high;
  logic [FracBits-1:0]       fraction;
  logic [IntBits-1:0]        units;
  logic [FracBits:0]         dithered; // accumulator plus dither, from registers
  logic [FracBits:0]         acc_sum;
  logic [FracBits+1:0]       round_sum;
  logic [1:0]                rounded;
  logic                      round;

  assign sum       = base_i + p_term_i;
  assign low       = sum < 0;
  assign high      = sum > Ceiling;
  assign fraction  = (low || high) ? '0 : sum[FracBits-1:0];
  assign units     = low ? '0 : high ? IntBits'(FineMax) : sum[Width-1:FracBits];
  assign dithered  = {1'b0, acc_q} + {1'b0, lfsr_q[FracBits-1:0]};
  assign acc_sum   = {1'b0, acc_q} + {1'b0, fraction};
  assign round_sum = {1'b0, dithered} + {2'b00, fraction};
  assign rounded   = round_sum[FracBits+1:FracBits];
  assign round     = rounded[1] | (rounded[0] & ~acc_sum[FracBits]);

  // COUNT
  // units + rounded - round_q is the top of one sum, (word + dithered) >> FracBits
  // less the last rounding bit, and all of it but the P term comes from
  // registers. The count therefore waits on one adder after the code, and the
  // clamped words, which have no fraction, take the dither's own carry.
  localparam int CountBits = SumBits + 2;

  logic signed [CountBits-1:0] offset;
  logic signed [CountBits-1:0] total;
  logic signed [CountBits-1:0] count_full;
  logic signed [CountBits-1:0] count_clamped;
  logic signed [CountBits-1:0] count_any;

  assign offset        = CountBits'(base_i) + CountBits'($signed({1'b0, dithered})) -
                         (CountBits'(round_q) <<< FracBits);
  assign total         = offset + CountBits'(p_term_i);
  assign count_full    = total >>> FracBits;
  assign count_clamped = (low ? CountBits'(0) : CountBits'(FineMax)) + CountBits'(dithered[FracBits]) -
                         CountBits'(round_q);
  assign count_any     = (low || high) ? count_clamped : count_full;

  // The count leaves the bank's range only with the word at a clamp, where
  // the loop is open anyway.
  always_comb begin : decode
    if (!enable_i) begin
      count_o = units;
    end else if (count_any < 0) begin
      count_o = '0;
    end else if (count_any > CountBits'(FineMax)) begin
      count_o = IntBits'(FineMax);
    end else begin
      count_o = IntBits'(count_any);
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

  // The one-adder count must equal the modulator written out step by step.
  always @(posedge clk_i) begin : check_count
    int written;
    if (rst_ni && enable_i) begin
      written = int'(units) + int'(rounded) - int'(round_q);
      written = written < 0 ? 0 : written > FineMax ? FineMax : written;
      assert (int'(count_o) == written)
        else $error("fine count %0d, modulator gives %0d", count_o, written);
    end
    if (rst_ni) begin
      assert (count_o <= IntBits'(FineMax))
        else $error("fine count %0d above %0d", count_o, FineMax);
    end
  end
`endif

endmodule
