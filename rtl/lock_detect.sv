// Acquire-to-track switch, lock indicator and loss of lock from cycle slips, phase wraps, saturation and div_clk activity.
module lock_detect #(
  parameter int CodeBits          = 5,
  parameter int CountBits         = 12,
  parameter int AcquireCycles     = 32, // quiet cycles before the track gains
  parameter int LockCycles        = 64, // further quiet cycles before lock
  parameter int OneSidedRun       = 16, // codes of one sign that restart the count to track
  parameter int BoostRun          = 32, // codes of one sign that start the integrator boost
  parameter int SlipWindow        = 256, // div_clk count window in track, cycles
  parameter int SlipTolerance     = 1,   // count error in a window that is not a slip
  parameter int SaturatedRun      = 256, // consecutive saturated codes for a loss
  parameter int SaturatedShare    = 224, // saturated codes in one slip window for a loss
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
  output logic                       lock_next_o, // lock_o after this edge
  output logic                       loss_o,      // held until enable_i falls
  output logic                       boost_run_o, // this code ends a run of BoostRun
  output logic                       boost_pos_o, // a positive code would end such a run
  output logic                       boost_neg_o  // a negative code would end such a run
);

  localparam int RunBits       = $clog2(AcquireCycles > LockCycles ? AcquireCycles : LockCycles);
  localparam int PeriodBits    = $clog2(ActivityCycles);
  localparam int SlipBits      = $clog2(SlipWindow);
  localparam int SaturatedBits = $clog2(SaturatedRun + 1);
  localparam int StreakMax     = OneSidedRun > BoostRun ? OneSidedRun : BoostRun;
  localparam int StreakBits    = $clog2(StreakMax + 1);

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

  // SATURATED RUN
  logic [SaturatedBits-1:0] saturated_q;
  logic [SaturatedBits-1:0] saturated_next;

  // The run's end is judged on the register for a saturated code, and the
  // code only selects it, which keeps the ones count off a comparator.
  logic saturated_full;

  assign saturated_next = !saturated ? '0 :
                          (saturated_q == SaturatedBits'(SaturatedRun)) ? saturated_q :
                          saturated_q + 1'b1;
  assign saturated_full = saturated && saturated_q >= SaturatedBits'(SaturatedRun - 1);

  always_ff @(posedge clk_i or negedge rst_ni) begin : saturated_run
    if (!rst_ni) begin
      saturated_q <= '0;
    end else if (!enable_i) begin
      saturated_q <= '0;
    end else begin
      saturated_q <= saturated_next;
    end
  end

  // PHASE WRAP
  // A code saturated at one end right after one saturated at the other means
  // that the error crossed half a reference period in one cycle.
  logic high_q;
  logic low_q;
  logic wrapped;

  assign wrapped = (high_q && code_i == CodeBits'(SaturatedLow)) ||
                   (low_q && code_i == CodeBits'(SaturatedHigh));

  always_ff @(posedge clk_i or negedge rst_ni) begin : phase_wrap
    if (!rst_ni) begin
      high_q <= 1'b0;
      low_q  <= 1'b0;
    end else if (!enable_i) begin
      high_q <= 1'b0;
      low_q  <= 1'b0;
    end else begin
      high_q <= code_i == CodeBits'(SaturatedHigh);
      low_q  <= code_i == CodeBits'(SaturatedLow);
    end
  end

  // SLIP WINDOW
  // Windows run back to back from the edge that enters track, and each starts
  // from the last one's end snapshot, so a synchroniser reading one count off
  // is corrected in the next window instead of adding up.
  logic [SlipBits-1:0]  slip_timer_q;
  logic [CountBits-1:0] slip_start_q;
  logic [CountBits-1:0] slip_advance;
  logic                 slip_end;
  logic                 slipped;
  logic                 track_q;

  assign slip_advance = div_count_i - slip_start_q;
  assign slip_end     = slip_timer_q == SlipBits'(SlipWindow - 1);
  assign slipped      = slip_end &&
                        ((slip_advance < CountBits'(SlipWindow - SlipTolerance)) ||
                         (slip_advance > CountBits'(SlipWindow + SlipTolerance)));

  // SATURATED SHARE
  // A slipping loop holds the code saturated except for a few codes at each
  // slip, which restart the saturated run. Near half a period the TDC runs
  // through its thresholds again, so a slip is not always a wrap either.
  logic [SlipBits:0] share_q;
  logic [SlipBits:0] share_next;
  logic              crowded;

  logic crowded_if_saturated;
  logic crowded_if_not;

  assign share_next           = saturated ? share_q + 1'b1 : share_q;
  assign crowded_if_saturated = share_q >= (SlipBits+1)'(SaturatedShare - 1);
  assign crowded_if_not       = share_q >= (SlipBits+1)'(SaturatedShare);
  assign crowded              = saturated ? crowded_if_saturated : crowded_if_not;

  always_ff @(posedge clk_i or negedge rst_ni) begin : saturated_share
    if (!rst_ni) begin
      share_q <= '0;
    end else if (!enable_i || !track_q || slip_end) begin
      share_q <= '0;
    end else begin
      share_q <= share_next;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin : slip_window
    if (!rst_ni) begin
      slip_timer_q <= '0;
      slip_start_q <= '0;
    end else if (!enable_i || !track_q) begin
      slip_timer_q <= '0;
      slip_start_q <= div_count_i;
    end else if (slip_end) begin
      slip_timer_q <= '0;
      slip_start_q <= div_count_i;
    end else begin
      slip_timer_q <= slip_timer_q + 1'b1;
    end
  end

  // ONE-SIDED RUN
  // In acquire a long run of codes of one sign means that the frequency has
  // not settled although abs(code) <= 1. Track's small integral gain would
  // then leave the residual for hundreds of cycles, so the run restarts the
  // count to track. The odd code has no zero, so its sign bit is the sign.
  // The same counter runs on to BoostRun for the filter's boost in track.
  logic [StreakBits-1:0] streak_q;
  logic                  positive_q;
  logic                  positive;
  logic [StreakBits-1:0] streak_next;
  logic                  one_sided;

  assign positive    = !code_i[CodeBits-1];
  assign streak_next = (positive != positive_q) ? StreakBits'(1) :
                       (streak_q == StreakBits'(StreakMax)) ? streak_q :
                       streak_q + 1'b1;
  logic [StreakBits-1:0] streak_more;
  logic                  one_sided_pos;
  logic                  one_sided_neg;

  // Both signs are judged on the registers, and the code's sign selects.
  assign streak_more   = (streak_q == StreakBits'(StreakMax)) ? streak_q : streak_q + 1'b1;
  assign one_sided_pos = (positive_q ? streak_more : StreakBits'(1)) >= StreakBits'(OneSidedRun);
  assign one_sided_neg = (positive_q ? StreakBits'(1) : streak_more) >= StreakBits'(OneSidedRun);
  assign one_sided     = positive ? one_sided_pos : one_sided_neg;

  always_ff @(posedge clk_i or negedge rst_ni) begin : one_sided_run
    if (!rst_ni) begin
      streak_q   <= '0;
      positive_q <= 1'b0;
    end else if (!enable_i) begin
      streak_q   <= '0;
      positive_q <= 1'b0;
    end else begin
      streak_q   <= streak_next;
      positive_q <= positive;
    end
  end

  // QUIET RUN COUNTER
  // Both thresholds count consecutive cycles with abs(code) <= 1. A larger
  // code, or in acquire a one-sided run, restarts the count but never returns
  // the filter to acquire. A failed activity check also restarts it, so a
  // frozen code cannot reach track.
  logic [RunBits-1:0] count_q;
  logic               lock_q;
  logic               loss_q;
  logic               loss_event;

  assign loss_event = track_q && (inactive || slipped || wrapped || crowded || saturated_full);

  // The lock register's next state goes out as lock_next_o, so that the
  // ready flag can fall at the same edge as lock.
  logic lock_d;

  assign lock_d = enable_i && !loss_q && !loss_event &&
                  (lock_q || (track_q && quiet && !inactive && count_q == RunBits'(LockCycles - 1)));

  always_ff @(posedge clk_i or negedge rst_ni) begin : lock_register
    if (!rst_ni) begin
      lock_q <= 1'b0;
    end else begin
      lock_q <= lock_d;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin : run_counter
    if (!rst_ni) begin
      count_q <= '0;
      track_q <= 1'b0;
      loss_q  <= 1'b0;
    end else if (!enable_i) begin
      count_q <= '0;
      track_q <= 1'b0;
      loss_q  <= 1'b0;
    end else if (loss_q || loss_event) begin
      count_q <= '0;
      loss_q  <= 1'b1;
    end else if (!quiet || inactive || (one_sided && !track_q)) begin
      count_q <= '0;
    end else if (!track_q) begin
      if (count_q == RunBits'(AcquireCycles - 1)) begin
        count_q <= '0;
        track_q <= 1'b1;
      end else begin
        count_q <= count_q + 1'b1;
      end
    end else if (!lock_q && count_q != RunBits'(LockCycles - 1)) begin
      count_q <= count_q + 1'b1;
    end
  end

  assign track_o     = track_q;
  assign lock_o      = lock_q;
  assign lock_next_o = lock_d;
  assign loss_o      = loss_q;
  assign boost_run_o = streak_next >= StreakBits'(BoostRun);

  // The boost of either sign comes from registers alone, so the filter only
  // picks it by the code's sign.
  assign boost_pos_o = (positive_q ? streak_more : StreakBits'(1)) >= StreakBits'(BoostRun);
  assign boost_neg_o = (positive_q ? StreakBits'(1) : streak_more) >= StreakBits'(BoostRun);

`ifndef SYNTHESIS
  initial begin : check_windows
    assert (SlipWindow * 3 / 2 < (1 << CountBits))
      else $error("slip window %0d too long for %0d count bits", SlipWindow, CountBits);
    assert (ActivityCycles == (1 << PeriodBits)) else $error("activity period not a power of two");
  end

  always @(posedge clk_i) begin : check_lock_in_track
    if (rst_ni) begin
      assert (!lock_q || track_q) else $error("lock asserted in acquire");
      assert (!loss_q || track_q) else $error("loss of lock outside track");
      assert (!(lock_q && loss_q)) else $error("lock held through a loss");
      assert (boost_run_o == (positive ? boost_pos_o : boost_neg_o))
        else $error("boost of the code's sign differs from the run's");
      assert (one_sided == (streak_next >= StreakBits'(OneSidedRun)))
        else $error("one-sided run judged on the wrong sign");
      assert (crowded == (share_next >= (SlipBits+1)'(SaturatedShare)))
        else $error("saturated share judged on the wrong count");
      assert (saturated_full == (saturated_next == SaturatedBits'(SaturatedRun)))
        else $error("saturated run's end judged on the wrong count");
    end
  end
`endif

endmodule
