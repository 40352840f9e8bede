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
  output logic       bias_settle_o,  // the bias filter's settle switch, closed in reset and the bias wait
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
  logic                 bias_settle_q;

  logic                 timeout;
  logic                 last_try;

  assign timeout  = (state_q == Acquire || state_q == Track) && !lock_i &&
                    timer_q == TimerBits'(AcquireTimeout - 1);
  assign last_try = failures_q == TryBits'(SearchTries - 1);

  // NEXT STATE
  state_e               state_d;
  logic [TimerBits-1:0] timer_d;
  logic [TryBits-1:0]   failures_d;
  logic                 manual_d;
  logic                 start_d;
  logic                 div_rst_d;
  logic                 bias_settle_d;

  always_comb begin : transitions
    state_d    = state_q;
    timer_d    = timer_q + 1'b1;
    failures_d = failures_q;
    manual_d   = manual_q;
    start_d    = 1'b0;
    div_rst_d  = div_rst_q;

    if (restart_i && state_q != Reset && state_q != BiasWait) begin
      // restart: skip the bias wait, clear the failures
      failures_d = '0;
      timer_d    = '0;
      manual_d   = manual_i;
      if (manual_i) begin
        state_d   = Restart;
        div_rst_d = 1'b1;
      end else begin
        state_d   = Search;
        start_d   = 1'b1;
        div_rst_d = 1'b0;
      end
    end else begin
      case (state_q)
        Reset: begin
          state_d = BiasWait;
          timer_d = '0;
        end

        BiasWait: begin
          if (timer_q == TimerBits'(BiasWaitCycles - 1)) begin
            timer_d  = '0;
            manual_d = manual_i;
            if (manual_i) begin
              state_d = Restart;
            end else begin
              state_d   = Search;
              start_d   = 1'b1;
              div_rst_d = 1'b0;
            end
          end
        end

        // The divider runs through the search, so the band search can count.
        Search: begin
          if (search_done_i) begin
            timer_d = '0;
            if (!search_fail_i) begin
              state_d   = Restart;
              div_rst_d = 1'b1;
            end else if (last_try) begin
              state_d = Failed;
            end else begin
              failures_d = failures_q + 1'b1;
              start_d    = 1'b1;
            end
          end
        end

        // div_rst falls DivResetCycles edges into the restart, and the loop
        // is enabled two edges later, once the first div_clk edge and the
        // TDC code after it have passed.
        Restart: begin
          if (timer_q == TimerBits'(DivResetCycles - 1)) begin
            div_rst_d = 1'b0;
          end
          if (timer_q == TimerBits'(DivResetCycles + 1)) begin
            state_d = Acquire;
            timer_d = '0;
          end
        end

        Acquire, Track: begin
          if (lock_i) begin
            failures_d = '0;
            timer_d    = timer_q;
          end
          if (state_q == Track && loss_i) begin
            state_d  = Search;
            start_d  = 1'b1;
            manual_d = 1'b0;
            timer_d  = '0;
          end else if (timeout) begin
            timer_d  = '0;
            manual_d = 1'b0;
            if (last_try) begin
              state_d = Failed;
            end else begin
              state_d    = Search;
              start_d    = 1'b1;
              failures_d = failures_q + 1'b1;
            end
          end else if (state_q == Acquire && track_i) begin
            state_d = Track;
          end
        end

        Failed: begin
          timer_d = timer_q;
        end

        default: begin
          state_d = Reset;
        end
      endcase
    end

    bias_settle_d = state_d == Reset || state_d == BiasWait;
  end

  // STATE REGISTERS
  // In lock and in Failed the state holds until a loss or a restart strobe,
  // so the gate closes there.
  logic state_clk;
  logic state_enable;
  logic settled;

  assign settled      = (state_q == Track && lock_i && !loss_i && failures_q == '0) ||
                        state_q == Failed;
  assign state_enable = !rst_ni || !settled || restart_i || start_q;

  clock_gate u_state_gate (
    .clk_i   (clk_i),
    .enable_i(state_enable),
    .clk_o   (state_clk)
  );

  always_ff @(posedge state_clk or negedge rst_ni) begin : state_registers
    if (!rst_ni) begin
      state_q    <= Reset;
      timer_q    <= '0;
      failures_q <= '0;
      manual_q   <= 1'b0;
      start_q    <= 1'b0;
      div_rst_q  <= 1'b1;
      bias_settle_q <= 1'b1;
    end else begin
      state_q    <= state_d;
      timer_q    <= timer_d;
      failures_q <= failures_d;
      manual_q   <= manual_d;
      start_q    <= start_d;
      div_rst_q  <= div_rst_d;
      bias_settle_q <= bias_settle_d;
    end
  end

  assign state_o        = state_q;
  assign search_start_o = start_q;
  assign manual_o       = manual_q;
  assign div_rst_o      = div_rst_q;
  assign bias_settle_o  = bias_settle_q;
  assign loop_enable_o  = state_q == Acquire || state_q == Track;
  assign cal_fail_o     = state_q == Failed;

`ifndef SYNTHESIS
  always @(posedge clk_i) begin : check_sequence
    if (rst_ni) begin
      assert (!loop_enable_o || !div_rst_q) else $error("loop enabled with the divider in reset");
      assert (state_q != Track || track_i) else $error("track state without the track flag");
      assert (failures_q < TryBits'(SearchTries)) else $error("failure count %0d", failures_q);
      assert (bias_settle_q == (state_q == Reset || state_q == BiasWait))
        else $error("bias settle switch %b in state %0d", bias_settle_q, state_q);
    end
  end

  always @(posedge clk_i) begin : check_gate
    if (rst_ni && !state_enable) begin
      assert ({state_d, timer_d, failures_d, manual_d, start_d, div_rst_d, bias_settle_d} ==
              {state_q, timer_q, failures_q, manual_q, start_q, div_rst_q, bias_settle_q})
        else $error("sequencer registers change behind a closed clock gate");
    end
  end
`endif

endmodule
