// Proportional-integral loop filter with acquire and track gains.
module loop_filter #(
  parameter int FracBits  = 12,
  parameter int IntBits   = 6,
  parameter int CodeBits  = 5,
  parameter int FineMax   = 32,   // integrator and sum ceiling, fine units
  parameter int KpAcquire = 1152, // 9/32 unit per code unit
  parameter int KiAcquire = 16,   // 1/256 unit per code unit per cycle
  parameter int KpTrack   = 192,  // 3/64
  parameter int KiTrack   = 1,    // 1/4096
  parameter int SlewCode  = 5,    // abs(code) that takes the acquire gains in track
  parameter int BoostShift = 3,   // integrator step x8 in a boost
  parameter int BoostCode  = 1,   // largest abs(code) boosted outside a handover's settling
  parameter int Width     = IntBits + FracBits
) (
  input  logic                       clk_i,
  input  logic                       rst_ni,
  input  logic                       load_i,   // hold the integrator at preset_i
  input  logic                       track_i,  // tracking gains
  input  logic                       fast_i,   // acquire gains this cycle, whatever track_i
  input  logic                       slew_i,   // slew rule enabled
  input  logic                       boost_i,  // long one-sided run in track
  input  logic                       settle_i, // a coarse step is settling, boost any code
  input  logic signed [CodeBits-1:0] code_i,
  input  logic        [Width-1:0]    preset_i, // integer and fraction
  input  logic signed [Width:0]      shift_i,  // added to the integrator at this edge
  output logic        [Width-1:0]    word_o,   // P+I sum, clamped
  output logic        [Width-1:0]    integ_o,
  output logic                       acquire_o // acquire gains in use this cycle
);

  // Three guard bits cover the signed P term and the shift on top of the
  // full-scale integrator.
  localparam int SumBits = Width + 3;
  localparam logic signed [SumBits-1:0] Ceiling = SumBits'(FineMax) <<< FracBits;
  localparam logic signed [CodeBits-1:0] SlewHigh = CodeBits'(SlewCode);
  localparam logic signed [CodeBits-1:0] SlewLow  = CodeBits'(-SlewCode);

  function automatic logic [Width-1:0] clamp(logic signed [SumBits-1:0] value);
    if (value < 0) begin
      return '0;
    end else if (value > Ceiling) begin
      return Width'(Ceiling);
    end
    return Width'(value);
  endfunction

  logic        [Width-1:0]   integ_q;
  logic signed [SumBits-1:0] base;
  logic signed [SumBits-1:0] p_term;
  logic signed [SumBits-1:0] i_step;
  logic                      slewing;
  logic                      acquire;

  // The shift depends on registers only, so base is ready long before the
  // code arrives on the half-cycle path.
  assign base = $signed({3'b000, integ_q}) + SumBits'(shift_i);

  // SLEW RULE
  assign slewing = slew_i && (code_i >= SlewHigh || code_i <= SlewLow);
  assign acquire = !track_i || fast_i || slewing;

  // GAIN PRODUCTS
  always_comb begin : gains
    if (acquire) begin
      p_term = SumBits'(code_i * KpAcquire);
      i_step = SumBits'(code_i * KiAcquire);
    end else begin
      p_term = SumBits'(code_i * KpTrack);
      i_step = SumBits'(code_i * KiTrack);
    end
  end

  // RUN BOOST
  // A slow one-sided drift in track outruns KiTrack at abs(code) <= 1, and a
  // carry that misses the handover shift outruns the slew rule. The top raises
  // boost_i after 32 codes of one sign in track, and only the integrator step
  // grows, so the P term and the half-cycle word keep the gains the bandwidth
  // needs. Shorter runs are common in lock and raised the peaking. Larger codes
  // are boosted only while a step settles, because a boost at any code gave
  // 6.7 dB of peaking to a reference wander of one TDC step.
  localparam logic signed [CodeBits-1:0] BoostHigh = CodeBits'(BoostCode);
  localparam logic signed [CodeBits-1:0] BoostLow  = CodeBits'(-BoostCode);

  logic                      boosting;
  logic signed [SumBits-1:0] i_boosted;

  assign boosting  = boost_i && (settle_i || (code_i <= BoostHigh && code_i >= BoostLow));
  assign i_boosted = boosting ? (i_step <<< BoostShift) : i_step;

  // INTEGRATOR
  always_ff @(posedge clk_i or negedge rst_ni) begin : integrator
    if (!rst_ni) begin
      integ_q <= '0;
    end else if (load_i) begin
      integ_q <= clamp($signed({3'b000, preset_i}));
    end else begin
      integ_q <= clamp(base + i_boosted);
    end
  end

  // P+I SUM
  // The sum takes the integrator before this cycle's step, so the step adder
  // stays off the half-cycle path into the modulator.
  always_comb begin : proportional_integral
    if (load_i) begin
      word_o = clamp($signed({3'b000, preset_i}));
    end else begin
      word_o = clamp(base + p_term);
    end
  end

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
    if (rst_ni && !load_i && boosting) begin
      assert (i_boosted == i_step * (1 << BoostShift) &&
              (i_step == 0 || (i_boosted < 0) == (code_i < 0)))
        else $error("boosted step %0d from code %0d", i_boosted, code_i);
      assert (settle_i || (code_i <= BoostHigh && code_i >= BoostLow))
        else $error("code %0d boosted outside a handover's settling", code_i);
    end
  end
`endif

endmodule
