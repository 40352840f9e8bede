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
  parameter int BoostShift = 1,   // integrator step x2 in a run boost
  parameter int SettleShift = 3,  // integrator step x8 while a handover settles
  parameter int BoostCode  = 1,   // largest abs(code) boosted outside a handover's settling
  parameter int HandoverUnits = 59392, // integrator shift of a coarse step, 6.12
  parameter int Width     = IntBits + FracBits,
  parameter int SumBits   = Width + 3,
  parameter int OnesBits  = $clog2(Stages + 1)
) (
  input  logic                       clk_i,
  input  logic                       rst_ni,
  input  logic                       load_i,      // hold the integrator at preset_i
  input  logic                       hold_i,      // the code counts as zero
  input  logic                       track_i,     // tracking gains
  input  logic                       fast_i,      // acquire gains this cycle, whatever track_i
  input  logic                       slew_i,      // slew rule enabled
  input  logic                       boost_pos_i, // long run of positive codes in track
  input  logic                       boost_neg_i, // long run of negative codes in track
  input  logic                       settle_i,    // a coarse step is settling, boost any code
  input  logic [OnesBits-1:0]        ones_i,      // TDC thresholds passed, code 2*ones - (Stages - 1)
  input  logic [Width-1:0]           preset_i,    // integer and fraction
  input  logic                       down_i,      // coarse steps down: integrator + HandoverUnits
  input  logic                       up_i,        // coarse steps up: integrator - HandoverUnits
  output logic signed [SumBits-1:0]  base_o,      // integrator and shift, or the preset
  output logic signed [SumBits-1:0]  p_term_o,    // P term of this cycle's code
  output logic [Width-1:0]           word_o,      // P+I sum, clamped
  output logic [Width-1:0]           integ_o,
  output logic                       acquire_o    // acquire gains in use this cycle
);

  // Three guard bits cover the signed P term and the shift on top of the
  // full-scale integrator.
  localparam int Codes = Stages + 1;
  localparam logic signed [SumBits-1:0] Ceiling = SumBits'(FineMax) <<< FracBits;

  function automatic logic [Width-1:0] clamp(logic signed [SumBits-1:0] value);
    if (value < 0) begin
      return '0;
    end else if (value > Ceiling) begin
      return Width'(Ceiling);
    end
    return Width'(value);
  endfunction

  logic [Width-1:0] integ_q;

  // GAIN TABLES
  // The code takes only Codes values, so each product is a constant picked
  // by the ones count rather than a multiplier.
  logic signed [Codes-1:0][SumBits-1:0] kp_acquire;
  logic signed [Codes-1:0][SumBits-1:0] kp_track;
  logic signed [Codes-1:0][SumBits-1:0] ki_acquire;
  logic signed [Codes-1:0][SumBits-1:0] ki_track;

  for (genvar k = 0; k < Codes; k++) begin : gain
    localparam int Code = 2 * k - (Stages - 1);

    assign kp_acquire[k] = SumBits'(Code * KpAcquire);
    assign kp_track[k]   = SumBits'(Code * KpTrack);
    assign ki_acquire[k] = SumBits'(Code * KiAcquire);
    assign ki_track[k]   = SumBits'(Code * KiTrack);
  end

  // SLEW RULE AND RUN BOOST
  // Slew: in track, abs(code) >= SlewCode takes the acquire gains.
  //
  // Boost: a slow one-sided drift in track outruns KiTrack at abs(code) <= 1,
  // and a carry that misses the handover shift outruns the slew rule. The top
  // raises boost_pos_i or boost_neg_i after 32 codes of one sign in track, and
  // only the integrator step grows, so the P term keeps the gain the bandwidth
  // needs. Shorter runs are common in lock and raised the peaking. Larger
  // codes are boosted only while a step settles, because a boost at any code
  // gave 6.7 dB of peaking to a reference wander of one TDC step. There they
  // are boosted from the first code, since a carry error held for the 32
  // codes of a run left the loop ringing between the saturated codes.
  //
  // The run boost is only x2, because a reference tone of 1.5 to 4 ps near
  // 0.5 MHz also gives runs of 32 and x8 peaked it by up to 7 dB. The settling
  // boost keeps x8, since x2 lost lock on the handover carry case.
  localparam int SlewLowOnes  = (Stages - 1 - SlewCode) / 2;     // codes at or below -SlewCode
  localparam int SlewHighOnes = (Stages - 1 + SlewCode + 1) / 2; // codes at or above SlewCode
  localparam int SmallLow     = (Stages - 1 - BoostCode + 1) / 2;
  localparam int SmallHigh    = (Stages - 1 + BoostCode) / 2;
  localparam int PositiveOnes = Stages / 2;                      // code > 0

  logic slews;
  logic near_zero;
  logic positive;
  logic acquire;
  logic boosting;

  assign slews    = ones_i <= OnesBits'(SlewLowOnes) || ones_i >= OnesBits'(SlewHighOnes);
  assign near_zero    = ones_i >= OnesBits'(SmallLow) && ones_i <= OnesBits'(SmallHigh);
  assign positive = ones_i >= OnesBits'(PositiveOnes);
  assign acquire  = !track_i || fast_i || (slew_i && !hold_i && slews);
  assign boosting = !hold_i && (near_zero ? (positive ? boost_pos_i : boost_neg_i) : settle_i);

  // TERMS
  logic signed [SumBits-1:0] shift;
  logic signed [SumBits-1:0] ki;
  logic signed [SumBits-1:0] i_step;

  assign shift    = down_i ? SumBits'(HandoverUnits) : up_i ? -SumBits'(HandoverUnits) : '0;
  assign base_o   = load_i ? $signed({3'b000, preset_i}) : $signed({3'b000, integ_q}) + shift;
  assign p_term_o = (load_i || hold_i) ? '0 :
                    acquire ? kp_acquire[ones_i] : kp_track[ones_i];
  assign ki       = acquire ? ki_acquire[ones_i] : ki_track[ones_i];
  assign i_step   = hold_i ? '0 :
                    !boosting ? ki :
                    near_zero ? ki <<< BoostShift : ki <<< SettleShift;

  // INTEGRATOR
  always_ff @(posedge clk_i or negedge rst_ni) begin : integrator
    if (!rst_ni) begin
      integ_q <= '0;
    end else begin
      integ_q <= load_i ? clamp(base_o) : clamp(base_o + i_step);
    end
  end

  // P+I SUM
  // The sum takes the integrator before this cycle's step.
  assign word_o    = clamp(base_o + p_term_o);
  assign integ_o   = integ_q;
  assign acquire_o = acquire;

`ifndef SYNTHESIS
  always @(posedge clk_i) begin : check_range
    if (rst_ni) begin
      assert (integ_q <= Width'(Ceiling))
        else $error("integrator %0d above ceiling", integ_q);
    end
  end

  always @(posedge clk_i) begin : check_boost
    int code;
    code = hold_i ? 0 : 2 * int'(ones_i) - (Stages - 1);
    if (rst_ni && !load_i && boosting) begin
      assert (settle_i || (code <= BoostCode && code >= -BoostCode))
        else $error("code %0d boosted outside a handover's settling", code);
      assert ((code > 0) == positive) else $error("boost of code %0d takes the wrong run", code);
    end
  end
`endif

endmodule
