// Proportional-integral loop filter with acquire and track gains.
module loop_filter #(
  parameter int FracBits  = 12,
  parameter int IntBits   = 6,
  parameter int Stages    = 8,    // TDC thresholds, Stages + 1 codes
  parameter int FineMax   = 32,   // integrator and sum ceiling, fine units
  parameter int KpAcquire = 1152, // 9/32 unit per code unit
  parameter int KiAcquire = 16,   // 1/256 unit per code unit per cycle
  parameter int KpTrack   = 192,  // 3/64
  parameter int KiTrack   = 1,    // 1/4096
  parameter int SlewCode  = 5,    // abs(code) that takes the acquire gains in track
  parameter int BoostShift = 3,   // integrator step x8 in a boost
  parameter int BoostCode  = 1,   // largest abs(code) boosted outside a handover's settling
  parameter int HandoverUnits = 59392, // integrator shift of a coarse step, 6.12
  parameter int Width     = IntBits + FracBits,
  parameter int Codes     = Stages + 1
) (
  input  logic                        clk_i,
  input  logic                        rst_ni,
  input  logic                        load_i,      // hold the integrator at preset_i
  input  logic                        hold_i,      // every candidate takes code 0
  input  logic                        track_i,     // tracking gains
  input  logic                        fast_i,      // acquire gains this cycle, whatever track_i
  input  logic                        slew_i,      // slew rule enabled
  input  logic                        boost_pos_i, // long run of positive codes in track
  input  logic                        boost_neg_i, // long run of negative codes in track
  input  logic                        settle_i,    // a coarse step is settling, boost any code
  input  logic [2:0]                  low_i,       // TDC ones in the lower half
  input  logic [2:0]                  high_i,      // TDC ones in the upper half, code 2*(low+high) - 7
  input  logic [Width-1:0]            preset_i,    // integer and fraction
  input  logic                        down_i,      // coarse steps down: integrator + HandoverUnits
  input  logic                        up_i,        // coarse steps up: integrator - HandoverUnits
  output logic [Codes-1:0][Width+2:0] sums_o,      // P+I sum for each code, signed, before the clamp
  output logic [Codes-1:0][Width-1:0] words_o,     // the same sums clamped
  output logic [Width-1:0]            word_o,      // the sum of this cycle's code
  output logic [Width-1:0]            integ_o,
  output logic                        acquire_o    // acquire gains in use this cycle
);

  // Three guard bits cover the signed P term and the shift on top of the
  // full-scale integrator.
  localparam int SumBits  = Width + 3;
  localparam logic signed [SumBits-1:0] Ceiling = SumBits'(FineMax) <<< FracBits;

  function automatic logic [Width-1:0] clamp(logic signed [SumBits-1:0] value);
    if (value < 0) begin
      return '0;
    end else if (value > Ceiling) begin
      return Width'(Ceiling);
    end
    return Width'(value);
  endfunction

  logic [Width-1:0]                  integ_q;
  logic [Codes-1:0][Width-1:0]       integ_next;
  logic [Codes-1:0]                  acquire;
  logic [Codes-1:0]                  boosting;
  logic [Codes-1:0][0:0]             acquire_bits;
  logic [Width-1:0]                  integ_d;

  // ONE STEP FOR EVERY CODE
  // The code comes from the capture register half a cycle before the edge,
  // too late for the sums. Each of the Codes possible codes gets its own sum
  // and integrator step from registers alone, and the ones count only picks
  // one of them (half-cycle path of the design review's item R7). The
  // handover shift and each code's P term and step are folded into one
  // constant, so each sum is a single adder after the handover's decision.
  //
  // Slew rule: in track, abs(code) >= SlewCode takes the acquire gains.
  //
  // Run boost: a slow one-sided drift in track outruns KiTrack at
  // abs(code) <= 1, and a carry that misses the handover shift outruns the
  // slew rule. The top raises boost_pos_i or boost_neg_i after 32 codes of one
  // sign in track, and only the integrator step grows, so the P term keeps the
  // gain the bandwidth needs. Shorter runs are common in lock and raised the
  // peaking. Larger codes are boosted only while a step settles, because a
  // boost at any code gave 6.7 dB of peaking to a reference wander of one TDC
  // step.
  function automatic logic signed [SumBits-1:0] shifted(int offset, logic down, logic up);
    if (down) return SumBits'(offset + HandoverUnits);
    if (up) return SumBits'(offset - HandoverUnits);
    return SumBits'(offset);
  endfunction

  for (genvar k = 0; k < Codes; k++) begin : candidate
    localparam int Code = 2 * k - (Stages - 1);
    localparam int Slews = Code >= SlewCode || Code <= -SlewCode;
    localparam int Small = Code <= BoostCode && Code >= -BoostCode;

    logic signed [SumBits-1:0] p_offset;
    logic signed [SumBits-1:0] i_offset;
    logic signed [SumBits-1:0] base;

    assign base        = $signed({3'b000, integ_q});
    assign acquire[k]  = !track_i || fast_i || (slew_i && !hold_i && Slews != 0);
    assign boosting[k] = !hold_i && (Code > 0 ? boost_pos_i : boost_neg_i) &&
                         (settle_i || Small != 0);
    assign p_offset    = hold_i     ? shifted(0, down_i, up_i) :
                         acquire[k] ? shifted(Code * KpAcquire, down_i, up_i) :
                                      shifted(Code * KpTrack, down_i, up_i);
    assign i_offset    = hold_i ? shifted(0, down_i, up_i) :
                         acquire[k] ? (boosting[k] ? shifted((Code * KiAcquire) << BoostShift, down_i, up_i)
                                                   : shifted(Code * KiAcquire, down_i, up_i)) :
                                      (boosting[k] ? shifted((Code * KiTrack) << BoostShift, down_i, up_i)
                                                   : shifted(Code * KiTrack, down_i, up_i));
    assign sums_o[k]     = load_i ? $signed({3'b000, preset_i}) : base + p_offset;
    assign words_o[k]    = clamp(sums_o[k]);
    assign integ_next[k] = load_i ? clamp($signed({3'b000, preset_i})) : clamp(base + i_offset);
  end

  // PICK
  assign acquire_bits = acquire;

  code_pick #(.Width(Width)) u_pick_integ (
    .candidates_i(integ_next),
    .low_i       (low_i),
    .high_i      (high_i),
    .pick_o      (integ_d)
  );

  code_pick #(.Width(Width)) u_pick_word (
    .candidates_i(words_o),
    .low_i       (low_i),
    .high_i      (high_i),
    .pick_o      (word_o)
  );

  code_pick #(.Width(1)) u_pick_acquire (
    .candidates_i(acquire_bits),
    .low_i       (low_i),
    .high_i      (high_i),
    .pick_o      (acquire_o)
  );

  // INTEGRATOR
  always_ff @(posedge clk_i or negedge rst_ni) begin : integrator
    if (!rst_ni) begin
      integ_q <= '0;
    end else begin
      integ_q <= integ_d;
    end
  end

  assign integ_o = integ_q;

`ifndef SYNTHESIS
  initial begin : check_stages
    assert (Stages == 8) else $error("code_pick takes nine candidates, not %0d", Codes);
  end

  always @(posedge clk_i) begin : check_range
    if (rst_ni) begin
      assert (integ_q <= Width'(Ceiling))
        else $error("integrator %0d above ceiling", integ_q);
    end
  end

  always @(posedge clk_i) begin : check_boost
    int code;
    int ones;
    ones = int'(low_i) + int'(high_i);
    code = hold_i ? 0 : 2 * ones - (Stages - 1);
    if (rst_ni && !load_i && boosting[ones]) begin
      assert (settle_i || (code <= BoostCode && code >= -BoostCode))
        else $error("code %0d boosted outside a handover's settling", code);
    end
  end
`endif

endmodule
