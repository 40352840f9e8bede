// Acquire-to-track switch, lock indicator and loss of lock from the TDC code and div_clk activity.
module lock_detect #(
  parameter int CodeBits          = 5,
  parameter int CountBits         = 12,
  parameter int AcquireCycles     = 32, // quiet cycles before the track gains
  parameter int LockCycles        = 64, // further quiet cycles before lock
  parameter int LossWindow        = 32, // sliding window of the saturation rule
  parameter int LossCodes         = 16, // saturated codes in the window for a loss
  parameter int ActivityCycles    = 32, // div_clk check period
  parameter int ActivityTolerance = 4,  // div_clk counts either side of ActivityCycles
  parameter int SaturatedLow      = -7,
  parameter int SaturatedHigh     = 9
) (
  input  logic                       clk_i,
  input  logic                       rst_ni,
  input  logic                       enable_i,    // low: back to acquire, unlocked
  input  logic signed [CodeBits-1:0] code_i,
  input  logic [CountBits-1:0]       div_count_i, // synchronised div_clk count
  output logic                       track_o,
  output logic                       lock_o,
  output logic                       loss_o       // held until enable_i falls
);

  localparam int RunBits    = $clog2(AcquireCycles > LockCycles ? AcquireCycles : LockCycles);
  localparam int LossBits   = $clog2(LossWindow + 1);
  localparam int PeriodBits = $clog2(ActivityCycles);

  logic quiet;
  logic saturated;

  assign quiet     = (code_i >= -1) && (code_i <= 1);
  assign saturated = (code_i == CodeBits'(SaturatedLow)) || (code_i == CodeBits'(SaturatedHigh));

  // DIV_CLK ACTIVITY
  // Every ActivityCycles the count must have advanced by about as many, else
  // div_clk has stopped and the frozen TDC code means nothing.
  logic [PeriodBits-1:0] period_q;
  logic [CountBits-1:0]  period_start_q;
  logic [CountBits-1:0]  advance;
  logic                  period_end;
  logic                  inactive;

  assign advance    = div_count_i - period_start_q;
  assign period_end = period_q == PeriodBits'(ActivityCycles - 1);
  assign inactive   = period_end &&
                      ((advance < CountBits'(ActivityCycles - ActivityTolerance)) ||
                       (advance > CountBits'(ActivityCycles + ActivityTolerance)));

  always_ff @(posedge clk_i or negedge rst_ni) begin : activity
    if (!rst_ni) begin
      period_q       <= '0;
      period_start_q <= '0;
    end else if (!enable_i) begin
      period_q       <= '0;
      period_start_q <= div_count_i;
    end else begin
      period_q <= period_q + 1'b1;
      if (period_end) begin
        period_start_q <= div_count_i;
      end
    end
  end

  // SATURATION WINDOW
  logic [LossWindow-1:0] history_q;
  logic [LossBits-1:0]   saturated_q;
  logic [LossBits-1:0]   saturated_next;

  assign saturated_next = saturated_q + LossBits'(saturated) - LossBits'(history_q[LossWindow-1]);

  always_ff @(posedge clk_i or negedge rst_ni) begin : saturation_window
    if (!rst_ni) begin
      history_q   <= '0;
      saturated_q <= '0;
    end else if (!enable_i) begin
      history_q   <= '0;
      saturated_q <= '0;
    end else begin
      history_q   <= {history_q[LossWindow-2:0], saturated};
      saturated_q <= saturated_next;
    end
  end

  // QUIET RUN COUNTER
  // Both thresholds count consecutive cycles with abs(code) <= 1. A larger
  // code restarts the count but never returns the filter to acquire. A failed
  // activity check also restarts it, so a frozen code cannot reach track.
  logic [RunBits-1:0] count_q;
  logic               track_q;
  logic               lock_q;
  logic               loss_q;
  logic               loss_event;

  assign loss_event = track_q && (inactive || saturated_next >= LossBits'(LossCodes));

  always_ff @(posedge clk_i or negedge rst_ni) begin : run_counter
    if (!rst_ni) begin
      count_q <= '0;
      track_q <= 1'b0;
      lock_q  <= 1'b0;
      loss_q  <= 1'b0;
    end else if (!enable_i) begin
      count_q <= '0;
      track_q <= 1'b0;
      lock_q  <= 1'b0;
      loss_q  <= 1'b0;
    end else if (loss_q || loss_event) begin
      count_q <= '0;
      lock_q  <= 1'b0;
      loss_q  <= 1'b1;
    end else if (!quiet || inactive) begin
      count_q <= '0;
    end else if (!track_q) begin
      if (count_q == RunBits'(AcquireCycles - 1)) begin
        count_q <= '0;
        track_q <= 1'b1;
      end else begin
        count_q <= count_q + 1'b1;
      end
    end else if (!lock_q) begin
      if (count_q == RunBits'(LockCycles - 1)) begin
        lock_q <= 1'b1;
      end else begin
        count_q <= count_q + 1'b1;
      end
    end
  end

  assign track_o = track_q;
  assign lock_o  = lock_q;
  assign loss_o  = loss_q;

`ifndef SYNTHESIS
  always @(posedge clk_i) begin : check_lock_in_track
    if (rst_ni) begin
      assert (!lock_q || track_q) else $error("lock asserted in acquire");
      assert (!loss_q || track_q) else $error("loss of lock outside track");
      assert (!(lock_q && loss_q)) else $error("lock held through a loss");
    end
  end
`endif

endmodule
