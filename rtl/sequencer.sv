// Start-up and recovery sequencer of the loop.
module sequencer #(
  parameter int BiasWaitCycles = 256,
  parameter int DivResetCycles = 4,    // div_rst high in the restart
  parameter int AcquireTimeout = 4000, // cycles from the loop enable to lock
  parameter int SearchTries    = 3     // failed searches before cal_fail
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       manual_i,      // control register: preset codes, no search
  input  logic       restart_i,     // control register strobe
  input  logic       search_done_i,
  input  logic       search_fail_i,
  input  logic       track_i,
  input  logic       lock_i,
  input  logic       loss_i,
  output logic [3:0] state_o,
  output logic       search_start_o, // pulse
  output logic       manual_o,       // manual codes in use
  output logic       div_rst_o,
  output logic       loop_enable_o,
  output logic       cal_fail_o
);

  typedef enum logic [3:0] {
    Reset    = 4'd0,
    BiasWait = 4'd1,
    Search   = 4'd2,
    Restart  = 4'd3,
    Acquire  = 4'd4,
    Track    = 4'd5,
    Failed   = 4'd6
  } state_e;

  localparam int TimerBits = 16;
  localparam int TryBits   = $clog2(SearchTries + 1);

  state_e               state_q;
  logic [TimerBits-1:0] timer_q;
  logic [TryBits-1:0]   failures_q;
  logic                 manual_q;
  logic                 start_q;
  logic                 div_rst_q;

  logic                 timeout;
  logic                 last_try;

  assign timeout  = (state_q == Acquire || state_q == Track) && !lock_i &&
                    timer_q == TimerBits'(AcquireTimeout - 1);
  assign last_try = failures_q == TryBits'(SearchTries - 1);

  // STATE REGISTER
  always_ff @(posedge clk_i or negedge rst_ni) begin : transitions
    if (!rst_ni) begin
      state_q    <= Reset;
      timer_q    <= '0;
      failures_q <= '0;
      manual_q   <= 1'b0;
      start_q    <= 1'b0;
      div_rst_q  <= 1'b1;
    end else begin
      start_q <= 1'b0;
      timer_q <= timer_q + 1'b1;

      if (restart_i && state_q != Reset && state_q != BiasWait) begin
        // restart: skip the bias wait, clear the failures
        failures_q <= '0;
        timer_q    <= '0;
        manual_q   <= manual_i;
        if (manual_i) begin
          state_q   <= Restart;
          div_rst_q <= 1'b1;
        end else begin
          state_q   <= Search;
          start_q   <= 1'b1;
          div_rst_q <= 1'b0;
        end
      end else begin
        case (state_q)
          Reset: begin
            state_q <= BiasWait;
            timer_q <= '0;
          end

          BiasWait: begin
            if (timer_q == TimerBits'(BiasWaitCycles - 1)) begin
              timer_q  <= '0;
              manual_q <= manual_i;
              if (manual_i) begin
                state_q <= Restart;
              end else begin
                state_q   <= Search;
                start_q   <= 1'b1;
                div_rst_q <= 1'b0;
              end
            end
          end

          // The divider runs through the search, so the band search can count.
          Search: begin
            if (search_done_i) begin
              timer_q <= '0;
              if (!search_fail_i) begin
                state_q   <= Restart;
                div_rst_q <= 1'b1;
              end else if (last_try) begin
                state_q <= Failed;
              end else begin
                failures_q <= failures_q + 1'b1;
                start_q    <= 1'b1;
              end
            end
          end

          // div_rst falls DivResetCycles edges into the restart, and the loop
          // is enabled two edges later, once the first div_clk edge and the
          // TDC code after it have passed.
          Restart: begin
            if (timer_q == TimerBits'(DivResetCycles - 1)) begin
              div_rst_q <= 1'b0;
            end
            if (timer_q == TimerBits'(DivResetCycles + 1)) begin
              state_q <= Acquire;
              timer_q <= '0;
            end
          end

          Acquire, Track: begin
            if (lock_i) begin
              failures_q <= '0;
              timer_q    <= timer_q;
            end
            if (state_q == Track && loss_i) begin
              state_q  <= Search;
              start_q  <= 1'b1;
              manual_q <= 1'b0;
              timer_q  <= '0;
            end else if (timeout) begin
              timer_q  <= '0;
              manual_q <= 1'b0;
              if (last_try) begin
                state_q <= Failed;
              end else begin
                state_q    <= Search;
                start_q    <= 1'b1;
                failures_q <= failures_q + 1'b1;
              end
            end else if (state_q == Acquire && track_i) begin
              state_q <= Track;
            end
          end

          Failed: begin
            timer_q <= timer_q;
          end

          default: begin
            state_q <= Reset;
          end
        endcase
      end
    end
  end

  assign state_o        = state_q;
  assign search_start_o = start_q;
  assign manual_o       = manual_q;
  assign div_rst_o      = div_rst_q;
  assign loop_enable_o  = state_q == Acquire || state_q == Track;
  assign cal_fail_o     = state_q == Failed;

`ifndef SYNTHESIS
  always @(posedge clk_i) begin : check_sequence
    if (rst_ni) begin
      assert (!loop_enable_o || !div_rst_q) else $error("loop enabled with the divider in reset");
      assert (state_q != Track || track_i) else $error("track state without the track flag");
      assert (failures_q < TryBits'(SearchTries)) else $error("failure count %0d", failures_q);
    end
  end
`endif

endmodule
