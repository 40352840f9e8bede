// Counter-based binary search of the coarse code, with a neighbour check and the integrator preset.
module band_search #(
  parameter int CountBits       = 12,
  parameter int FracBits        = 12,
  parameter int IntBits         = 6,
  parameter int Window5         = 1024,        // reference cycles a count, bit 5
  parameter int Window4         = 1024,
  parameter int Window3         = 1024,
  parameter int Window2         = 1024,
  parameter int Window1         = 1024,
  parameter int Window0         = 2048,
  parameter int NeighbourWindow = 2048,        // must equal Window0
  parameter int SettleCycles    = 32,          // after each coarse change
  parameter int CountUnits      = 11469,       // 6.12 fine units a count of a 2048 window
  parameter int CentreUnits     = 16,          // fine during the search
  parameter int PresetLow       = 4,           // preset clamp, fine units
  parameter int PresetHigh      = 28,
  parameter int Width           = IntBits + FracBits
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,     // pulse, restarts a search in progress
  input  logic [CountBits-1:0] div_count_i, // synchronised div_clk count
  output logic                 busy_o,
  output logic                 done_o,      // pulse, coarse_o and preset_o valid from here
  output logic                 fail_o,      // with done_o: code 0 or 63 and out of reach
  output logic [5:0]           coarse_o,    // code under test, then the kept code
  output logic [Width-1:0]     preset_o,
  output logic [CountBits-1:0] count_o      // last window count
);

  localparam int TimerBits = 16;
  localparam int ErrorBits = CountBits + 1;
  localparam int WideBits  = 40;

  localparam logic signed [WideBits-1:0] Centre  = WideBits'(CentreUnits) <<< FracBits;
  localparam logic signed [WideBits-1:0] Lowest  = WideBits'(PresetLow) <<< FracBits;
  localparam logic signed [WideBits-1:0] Highest = WideBits'(PresetHigh) <<< FracBits;

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Count,
    Finish
  } phase_e;

  function automatic logic [TimerBits-1:0] window_of(logic [2:0] step);
    case (step)
      3'd5:    return TimerBits'(Window5);
      3'd4:    return TimerBits'(Window4);
      3'd3:    return TimerBits'(Window3);
      3'd2:    return TimerBits'(Window2);
      3'd1:    return TimerBits'(Window1);
      3'd0:    return TimerBits'(Window0);
      default: return TimerBits'(NeighbourWindow);
    endcase
  endfunction

  function automatic logic [ErrorBits-1:0] magnitude(logic signed [ErrorBits-1:0] value);
    return (value < 0) ? ErrorBits'(-value) : ErrorBits'(value);
  endfunction

  phase_e                        phase_q;
  logic [2:0]                    step_q;        // 5 to 0 for the bits, 7 for the neighbour
  logic [5:0]                    trial_q;
  logic [TimerBits-1:0]          timer_q;
  logic [CountBits-1:0]          start_count_q;
  logic [CountBits-1:0]          count_q;
  logic [5:0]                    kept_q;
  logic signed [ErrorBits-1:0]   kept_error_q;
  logic [Width-1:0]              preset_q;
  logic                          done_q;
  logic                          fail_q;

  logic [CountBits-1:0]          count;
  logic [TimerBits-1:0]          window;
  logic signed [ErrorBits-1:0]   error;
  logic                          slow;

  // WINDOW COUNT
  // The count wraps at 2^CountBits, so the difference of the two snapshots is
  // exact for any window shorter than that many div_clk periods.
  assign window = window_of(step_q);
  assign count  = div_count_i - start_count_q;
  assign error  = $signed({1'b0, window[CountBits-1:0]}) - $signed({1'b0, count});
  assign slow   = error > 0; // a higher code makes the DCO faster

  // PRESET FROM THE KEPT COUNT
  // An error past ReachHigh or ReachLow puts the preset past its clamp at any
  // size, so the product is taken of the error limited to one count beyond
  // either. The result is the same and the multiplier only a few bits wide.
  localparam int ReachHigh = ((PresetHigh - CentreUnits) << FracBits) / CountUnits;
  localparam int ReachLow  = ((CentreUnits - PresetLow) << FracBits) / CountUnits;

  logic signed [ErrorBits-1:0] reach_error;
  logic signed [WideBits-1:0]  preset_wide;
  logic                        out_of_reach;

  always_comb begin : limit_error
    if (kept_error_q > ErrorBits'(ReachHigh)) begin
      reach_error = ErrorBits'(ReachHigh + 1);
    end else if (kept_error_q < -ErrorBits'(ReachLow)) begin
      reach_error = -ErrorBits'(ReachLow + 1);
    end else begin
      reach_error = kept_error_q;
    end
  end

  assign preset_wide  = Centre + WideBits'(reach_error) * WideBits'(CountUnits);
  assign out_of_reach = (preset_wide < Lowest) || (preset_wide > Highest);

  // NEXT STATE
  phase_e                        phase_d;
  logic [2:0]                    step_d;
  logic [5:0]                    trial_d;
  logic [TimerBits-1:0]          timer_d;
  logic [CountBits-1:0]          start_count_d;
  logic [CountBits-1:0]          count_d;
  logic [5:0]                    kept_d;
  logic signed [ErrorBits-1:0]   kept_error_d;
  logic [Width-1:0]              preset_d;
  logic                          done_d;
  logic                          fail_d;

  always_comb begin : search
    phase_d       = phase_q;
    step_d        = step_q;
    trial_d       = trial_q;
    timer_d       = timer_q;
    start_count_d = start_count_q;
    count_d       = count_q;
    kept_d        = kept_q;
    kept_error_d  = kept_error_q;
    preset_d      = preset_q;
    done_d        = 1'b0;
    fail_d        = fail_q;

    if (start_i) begin
      phase_d  = Settle;
      step_d   = 3'd5;
      trial_d  = 6'd32;
      timer_d  = '0;
      preset_d = Width'(Centre);
      fail_d   = 1'b0;
    end else begin
      case (phase_q)
        Settle: begin
          if (timer_q == TimerBits'(SettleCycles - 1)) begin
            start_count_d = div_count_i;
            timer_d       = '0;
            phase_d       = Count;
          end else begin
            timer_d = timer_q + 1'b1;
          end
        end

        Count: begin
          if (timer_q == window - 1'b1) begin
            count_d = count;
            timer_d = '0;
            if (step_q != 3'd0 && step_q != 3'd7) begin
              // bit decision: a slow DCO keeps the bit
              trial_d = (slow ? trial_q : trial_q & ~(6'd1 << step_q)) | (6'd1 << (step_q - 1'b1));
              step_d  = step_q - 1'b1;
              phase_d = Settle;
            end else if (step_q == 3'd0) begin
              // The neighbour is taken from this trial's own count: a slow
              // trial is followed by the code above it, a fast one by the
              // code below. An exact count needs no neighbour.
              kept_d       = trial_q;
              kept_error_d = error;
              if (error == 0 || (slow && trial_q == 6'd63)) begin
                phase_d = Finish;
              end else begin
                trial_d = slow ? trial_q + 1'b1 : trial_q - 1'b1;
                step_d  = 3'd7;
                phase_d = Settle;
              end
            end else begin
              if (magnitude(error) < magnitude(kept_error_q)) begin
                kept_d       = trial_q;
                kept_error_d = error;
              end
              phase_d = Finish;
            end
          end else begin
            timer_d = timer_q + 1'b1;
          end
        end

        Finish: begin
          trial_d = kept_q;
          fail_d  = out_of_reach && (kept_q == 6'd0 || kept_q == 6'd63);
          if (out_of_reach && (kept_q == 6'd0 || kept_q == 6'd63)) begin
            preset_d = Width'(Centre);
          end else if (preset_wide < Lowest) begin
            preset_d = Width'(Lowest);
          end else if (preset_wide > Highest) begin
            preset_d = Width'(Highest);
          end else begin
            preset_d = Width'(preset_wide);
          end
          done_d  = 1'b1;
          phase_d = Idle;
        end

        default: ;
      endcase
    end
  end

  // SEARCH REGISTERS
  // Clocked from the start pulse to the edge after done, and idle in lock.
  logic search_clk;
  logic search_enable;

  assign search_enable = !rst_ni || start_i || phase_q != Idle || done_q;

  clock_gate u_search_gate (
    .clk_i   (clk_i),
    .enable_i(search_enable),
    .clk_o   (search_clk)
  );

  always_ff @(posedge search_clk or negedge rst_ni) begin : search_registers
    if (!rst_ni) begin
      phase_q       <= Idle;
      step_q        <= 3'd5;
      trial_q       <= 6'd32;
      timer_q       <= '0;
      start_count_q <= '0;
      count_q       <= '0;
      kept_q        <= 6'd32;
      kept_error_q  <= '0;
      preset_q      <= Width'(Centre);
      done_q        <= 1'b0;
      fail_q        <= 1'b0;
    end else begin
      phase_q       <= phase_d;
      step_q        <= step_d;
      trial_q       <= trial_d;
      timer_q       <= timer_d;
      start_count_q <= start_count_d;
      count_q       <= count_d;
      kept_q        <= kept_d;
      kept_error_q  <= kept_error_d;
      preset_q      <= preset_d;
      done_q        <= done_d;
      fail_q        <= fail_d;
    end
  end

  assign busy_o   = phase_q != Idle;
  assign done_o   = done_q;
  assign fail_o   = fail_q;
  assign coarse_o = trial_q;
  assign preset_o = preset_q;
  assign count_o  = count_q;

`ifndef SYNTHESIS
  initial begin : check_windows
    assert (Window0 == NeighbourWindow)
      else $error("the neighbour must be counted over the bit 0 window");
    assert (Window5 * 3 / 2 < (1 << CountBits) && Window0 * 3 / 2 < (1 << CountBits))
      else $error("count windows too long for %0d count bits", CountBits);
  end

  always @(posedge clk_i) begin : check_gate
    if (rst_ni && !search_enable) begin
      assert ({phase_d, step_d, trial_d, timer_d, start_count_d, count_d, kept_d, kept_error_d,
               preset_d, done_d, fail_d} ==
              {phase_q, step_q, trial_q, timer_q, start_count_q, count_q, kept_q, kept_error_q,
               preset_q, done_q, fail_q})
        else $error("search registers change behind a closed clock gate");
    end
  end

  // Every error the window can give must yield the full product's preset.
  initial begin : check_reach
    longint full;
    logic signed [ErrorBits-1:0] error_value;
    logic signed [ErrorBits-1:0] limited;
    longint product;
    for (int value = -(1 << CountBits); value < (1 << CountBits); value++) begin
      error_value = ErrorBits'(value);
      full        = longint'(Centre) + longint'(value) * CountUnits;
      if (value > ReachHigh) limited = ErrorBits'(ReachHigh + 1);
      else if (value < -ReachLow) limited = -ErrorBits'(ReachLow + 1);
      else limited = error_value;
      product = longint'(Centre) + longint'(limited) * CountUnits;
      assert ((full < Lowest) == (product < Lowest) && (full > Highest) == (product > Highest) &&
              (full < Lowest || full > Highest || full == product))
        else $error("limited error %0d gives another preset than %0d", limited, value);
    end
  end

  always @(posedge clk_i) begin : check_preset
    if (rst_ni && done_q) begin
      assert (preset_q >= Width'(Lowest) && preset_q <= Width'(Highest))
        else $error("preset %0d outside the clamp", preset_q);
    end
  end
`endif

endmodule
