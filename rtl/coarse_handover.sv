// Coarse step in track when the integrator nears either end of the fine bank.
module coarse_handover #(
  parameter int FracBits      = 12,
  parameter int IntBits       = 6,
  parameter int LowUnits      = 4,     // step down at or below, integer part
  parameter int HighUnits     = 28,    // step up at or above
  parameter int ReverseLow    = 2,     // step down at or below, right after a step up
  parameter int ReverseHigh   = 30,    // step up at or above, right after a step down
  parameter int HandoverUnits = 59392, // 6.12, fine units of one coarse step (14.5)
  parameter int HandoverHold  = 16,    // acquire-gain cycles after a step
  parameter int RearmCycles   = 64,    // quiet cycles after a step before the next
  parameter int RearmCode     = 1,     // largest abs(code) counted as quiet
  parameter int CodeBits      = 5,
  parameter int Width         = IntBits + FracBits
) (
  input  logic                clk_i,
  input  logic                rst_ni,
  input  logic                enable_i,  // in track, loop running
  input  logic [Width-1:0]    integ_i,   // integrator register
  input  logic [5:0]          coarse_i,  // coarse register
  input  logic signed [CodeBits-1:0] code_i,
  output logic                down_o,    // step coarse down at this edge
  output logic                up_o,      // step coarse up at this edge
  output logic signed [Width:0] shift_o, // integrator shift at this edge
  output logic                boost_o,   // acquire gains this cycle
  output logic                settling_o // a step has not yet been followed by RearmCycles quiet codes
);

  localparam int HoldBits  = $clog2(HandoverHold + 1);
  localparam int RearmBits = $clog2(RearmCycles + 1);
  localparam logic signed [Width:0] Shift = (Width + 1)'(HandoverUnits);

  logic [IntBits-1:0] units;
  logic               armed;
  logic [IntBits-1:0] low;
  logic [IntBits-1:0] high;
  logic               last_up_q;
  logic               last_down_q;

  // The decision reads registers only, so the coarse code and the integrator
  // move together at the next edge and the fine path is not lengthened.
  assign units   = integ_i[Width-1:FracBits];
  assign low     = last_up_q ? IntBits'(ReverseLow) : IntBits'(LowUnits);
  assign high    = last_down_q ? IntBits'(ReverseHigh) : IntBits'(HighUnits);
  assign down_o  = armed && units <= low && coarse_i != 6'd0;
  assign up_o    = armed && units >= high && coarse_i != 6'd63;
  assign shift_o = down_o ? Shift : (up_o ? -Shift : '0);

  // LAST DIRECTION
  // A carry that misses the shift by several units (bit weights off by
  // 0.1 LSB at 31 to 32) settles near the opposite threshold. A step back
  // therefore needs the integrator past ReverseLow or ReverseHigh, else the
  // loop would return to the code it has just left.
  logic last_up_d;
  logic last_down_d;

  always_comb begin : last_direction
    last_up_d   = last_up_q;
    last_down_d = last_down_q;
    if (!enable_i) begin
      last_up_d   = 1'b0;
      last_down_d = 1'b0;
    end else if (down_o || up_o) begin
      last_up_d   = up_o;
      last_down_d = down_o;
    end
  end

  // ACQUIRE-GAIN HOLD
  logic [HoldBits-1:0] hold_q;
  logic [HoldBits-1:0] hold_d;

  always_comb begin : hold_counter
    if (!enable_i) begin
      hold_d = '0;
    end else if (down_o || up_o) begin
      hold_d = HoldBits'(HandoverHold);
    end else if (hold_q != '0) begin
      hold_d = hold_q - 1'b1;
    end else begin
      hold_d = hold_q;
    end
  end

  assign boost_o = hold_q != '0;

  // RE-ARM AFTER A STEP
  // A shift that misses the true coarse step leaves the integrator near a
  // threshold while the loop settles. The next step waits for RearmCycles
  // quiet codes in a row, counted from the edge after the step, so the loop
  // judges the new coarse code only once it has settled on it.
  logic [RearmBits-1:0] quiet_q;
  logic [RearmBits-1:0] quiet_d;
  logic                 blocked_q;
  logic                 blocked_d;
  logic                 quiet;

  assign quiet      = (code_i >= -CodeBits'(RearmCode)) && (code_i <= CodeBits'(RearmCode));
  assign armed      = enable_i && !blocked_q;
  assign settling_o = blocked_q;

  always_comb begin : rearm
    quiet_d   = quiet_q;
    blocked_d = blocked_q;
    if (!enable_i) begin
      quiet_d   = '0;
      blocked_d = 1'b0;
    end else if (down_o || up_o) begin
      quiet_d   = '0;
      blocked_d = 1'b1;
    end else if (blocked_q) begin
      if (!quiet) begin
        quiet_d = '0;
      end else if (quiet_q == RearmBits'(RearmCycles - 1)) begin
        quiet_d   = '0;
        blocked_d = 1'b0;
      end else begin
        quiet_d = quiet_q + 1'b1;
      end
    end
  end

  // REGISTERS
  // Between steps in track nothing here moves, so the gate opens only for a
  // step, the hold and re-arm counts after it, and the clear on leaving track.
  logic handover_clk;
  logic handover_enable;

  assign handover_enable = !rst_ni || down_o || up_o || hold_q != '0 || blocked_q ||
                           (!enable_i && (last_up_q || last_down_q || quiet_q != '0));

  clock_gate u_handover_gate (
    .clk_i   (clk_i),
    .enable_i(handover_enable),
    .clk_o   (handover_clk)
  );

  always_ff @(posedge handover_clk or negedge rst_ni) begin : registers
    if (!rst_ni) begin
      last_up_q   <= 1'b0;
      last_down_q <= 1'b0;
      hold_q      <= '0;
      quiet_q     <= '0;
      blocked_q   <= 1'b0;
    end else begin
      last_up_q   <= last_up_d;
      last_down_q <= last_down_d;
      hold_q      <= hold_d;
      quiet_q     <= quiet_d;
      blocked_q   <= blocked_d;
    end
  end

`ifndef SYNTHESIS
  always @(posedge clk_i) begin : check_step
    if (rst_ni) begin
      assert (!(down_o && up_o)) else $error("coarse stepped both ways");
      assert (HandoverUnits > 0 && HandoverUnits < ((HighUnits - LowUnits - 1) << FracBits))
        else $error("handover shift %0d would land past the other threshold", HandoverUnits);
      assert (!(last_up_q && last_down_q)) else $error("last step both ways");
      assert (!(down_o && last_up_q) || units <= IntBits'(ReverseLow))
        else $error("stepped back down at %0d units", units);
      assert (!(up_o && last_down_q) || units >= IntBits'(ReverseHigh))
        else $error("stepped back up at %0d units", units);
    end
  end

  always @(posedge clk_i) begin : check_gate
    if (rst_ni && !handover_enable) begin
      assert ({last_up_d, last_down_d, hold_d, quiet_d, blocked_d} ==
              {last_up_q, last_down_q, hold_q, quiet_q, blocked_q})
        else $error("handover registers change behind a closed clock gate");
    end
  end
`endif

endmodule
