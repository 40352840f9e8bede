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
  parameter int Width     = IntBits + FracBits,
  parameter int Codes     = Stages + 1,
  parameter int OnesBits  = $clog2(Stages + 1)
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
  input  logic [OnesBits-1:0]         ones_i,      // TDC ones, code 2*ones - Stages + 1
  input  logic [Width-1:0]            preset_i,    // integer and fraction
  input  logic signed [Width:0]       shift_i,     // added to the integrator at this edge
  output logic [Codes-1:0][Width-1:0] words_o,     // P+I sum for each code, clamped
  output logic [Width-1:0]            word_o,      // the sum of this cycle's code
  output logic [Width-1:0]            integ_o,
  output logic                        acquire_o    // acquire gains in use this cycle
);

  // Three guard bits cover the signed P term and the shift on top of the
  // full-scale integrator.
  localparam int CodeBits = OnesBits + 1;
  localparam int SumBits  = Width + 3;
  localparam logic signed [SumBits-1:0] Ceiling = SumBits'(FineMax) <<< FracBits;
  localparam int KiMax    = KiAcquire > KiTrack ? KiAcquire : KiTrack;
  localparam int StepBits = $clog2(((Stages + 1) * KiMax) << BoostShift) + 2; // signed step

  function automatic logic [Width-1:0] clamp(logic signed [SumBits-1:0] value);
    if (value < 0) begin
      return '0;
    end else if (value > Ceiling) begin
      return Width'(Ceiling);
    end
    return Width'(value);
  endfunction

  logic signed [SumBits-1:0]         base_q;
  logic signed [StepBits-1:0]        step_q;
  logic [Width-1:0]                  integ;
  logic signed [SumBits-1:0]         base;
  logic [Codes-1:0][StepBits-1:0]    steps;
  logic [Codes-1:0]                  acquire;
  logic [Codes-1:0]                  boosting;
  logic [OnesBits-1:0]               pick;

  // INTEGRATOR
  // The integrator is kept as the last edge's base and the step that its code
  // picked, and is added up early in the next cycle. Only a step picked by the
  // code then lies on the half-cycle path, not the sum and clamp behind it.
  assign integ = clamp(base_q + SumBits'(step_q));

  // The shift depends on registers only, so base is ready long before the
  // code arrives on the half-cycle path.
  assign base = $signed({3'b000, integ}) + SumBits'(shift_i);

  // ONE STEP FOR EVERY CODE
  // The code comes from the capture register half a cycle before the edge,
  // too late for the sums. Each of the Codes possible codes gets its own sum
  // and integrator step from registers alone, and the ones count only picks
  // one of them (half-cycle path of the design review's item R7).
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
  always_comb begin : candidates
    for (int k = 0; k < Codes; k++) begin : candidate
      int                        code;
      logic signed [SumBits-1:0] p_term;
      logic signed [SumBits-1:0] i_step;
      code        = hold_i ? 0 : 2 * k - (Stages - 1);
      acquire[k]  = !track_i || fast_i || (slew_i && (code >= SlewCode || code <= -SlewCode));
      boosting[k] = (code > 0 ? boost_pos_i : boost_neg_i) &&
                    (settle_i || (code <= BoostCode && code >= -BoostCode));
      p_term = SumBits'(code * (acquire[k] ? KpAcquire : KpTrack));
      i_step = SumBits'(code * (acquire[k] ? KiAcquire : KiTrack));
      if (boosting[k]) i_step = i_step <<< BoostShift;
      steps[k]   = StepBits'(i_step);
      words_o[k] = load_i ? clamp($signed({3'b000, preset_i})) : clamp(base + p_term);
    end
  end

  // PICK
  assign pick      = ones_i > OnesBits'(Stages) ? OnesBits'(Stages) : ones_i;
  assign word_o    = words_o[pick];
  assign acquire_o = acquire[pick];

  always_ff @(posedge clk_i or negedge rst_ni) begin : integrator
    if (!rst_ni) begin
      base_q <= '0;
      step_q <= '0;
    end else if (load_i) begin
      base_q <= $signed({3'b000, clamp($signed({3'b000, preset_i}))});
      step_q <= '0;
    end else begin
      base_q <= base;
      step_q <= steps[pick];
    end
  end

  assign integ_o = integ;

`ifndef SYNTHESIS
  always @(posedge clk_i) begin : check_range
    if (rst_ni) begin
      assert (integ <= Width'(Ceiling))
        else $error("integrator %0d above ceiling", integ);
    end
  end

  always @(posedge clk_i) begin : check_boost
    int code;
    code = hold_i ? 0 : 2 * int'(pick) - (Stages - 1);
    if (rst_ni && !load_i && boosting[pick]) begin
      assert (settle_i || (code <= BoostCode && code >= -BoostCode))
        else $error("code %0d boosted outside a handover's settling", code);
    end
  end
`endif

endmodule
