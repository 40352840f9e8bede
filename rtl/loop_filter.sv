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
  parameter int Width     = IntBits + FracBits
) (
  input  logic                       clk_i,
  input  logic                       rst_ni,
  input  logic                       load_i,   // hold the integrator at preset_i
  input  logic                       track_i,  // tracking gains
  input  logic                       fast_i,   // acquire gains this cycle, whatever track_i
  input  logic                       slew_i,   // slew rule enabled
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

  // INTEGRATOR
  always_ff @(posedge clk_i or negedge rst_ni) begin : integrator
    if (!rst_ni) begin
      integ_q <= '0;
    end else if (load_i) begin
      integ_q <= clamp($signed({3'b000, preset_i}));
    end else begin
      integ_q <= clamp(base + i_step);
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
`endif

endmodule
