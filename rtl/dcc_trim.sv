// Duty-cycle trim search after lock, and its tracking in lock.
module dcc_trim #(
  parameter logic [5:0] CodeReset     = 6'd32,
  parameter int         SettleCycles  = 8,    // trial to decision, detector and synchroniser included
  parameter int         RefreshCycles = 4096, // one step of the code at most in this period
  parameter int         VoteSamples   = 5,    // odd, taken at the end of each refresh
  parameter int         VoteSpacing   = 8     // power of two, cycles between samples
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       lock_i,
  input  logic       lock_next_i,   // lock_i after this edge
  input  logic       manual_i,      // register value to the pin, search stopped
  input  logic [5:0] manual_code_i,
  input  logic       duty_hi_i,     // asynchronous, duty above 50 %
  output logic [5:0] trim_o,        // registered
  output logic       limit_o,       // code held at 0 or 63 against the detector
  output logic       ready_o        // registered, the searched or manual code is at the pin
);

  typedef enum logic [1:0] {
    Idle   = 2'd0,
    Search = 2'd1,
    Track  = 2'd2
  } state_e;

  localparam int TimerBits   = $clog2(RefreshCycles);
  localparam int VoteBits    = $clog2(VoteSamples + 1);
  localparam int SpacingBits = $clog2(VoteSpacing);
  localparam int VoteStart   = RefreshCycles - VoteSamples * VoteSpacing;

  // DUTY_HI SYNCHRONISER
  logic [1:0] duty_sync_q;
  logic       duty_hi;

  always_ff @(posedge clk_i or negedge rst_ni) begin : duty_sync
    if (!rst_ni) begin
      duty_sync_q <= 2'b00;
    end else begin
      duty_sync_q <= {duty_sync_q[0], duty_hi_i};
    end
  end

  assign duty_hi = duty_sync_q[1];

  // DECISIONS
  state_e               state_q;
  logic [TimerBits-1:0] timer_q;
  logic [2:0]           bit_q;     // trial bit of the search
  logic [5:0]           code_q;
  logic [VoteBits-1:0]  votes_q;   // samples that read duty_hi set
  logic                 limit_q;
  logic                 pending_q;       // one refresh decision waits for a second
  logic                 pending_lower_q; // and its direction

  logic                 run;
  logic                 decide;
  logic                 sample;
  logic                 refresh;
  logic [5:0]           trial;
  logic [5:0]           kept;
  logic [VoteBits:0]    high_votes;
  logic                 lower;

  assign run     = lock_i && !manual_i;
  assign decide  = state_q == Search && timer_q == TimerBits'(SettleCycles - 1);
  assign refresh = state_q == Track && timer_q == TimerBits'(RefreshCycles - 1);
  assign sample  = state_q == Track && timer_q >= TimerBits'(VoteStart) &&
                   timer_q[SpacingBits-1:0] == '1;

  // A set duty_hi clears the trial bit, and the next bit down is tried at the
  // same edge.
  assign trial      = 6'd1 << bit_q;
  assign kept       = duty_hi ? (code_q & ~trial) : code_q;
  assign high_votes = (VoteBits + 1)'(votes_q) + (VoteBits + 1)'(duty_hi);
  assign lower      = high_votes > (VoteBits + 1)'(VoteSamples / 2);

  // SEARCH AND TRACK
  // Out of lock or in manual mode the code and the limit flag hold, and the
  // next rise of run starts a new search from code 32.
  state_e               state_d;
  logic [TimerBits-1:0] timer_d;
  logic [2:0]           bit_d;
  logic [5:0]           code_d;
  logic [VoteBits-1:0]  votes_d;
  logic                 limit_d;
  logic                 pending_d;
  logic                 pending_lower_d;

  always_comb begin : control
    state_d = state_q;
    timer_d = timer_q;
    bit_d   = bit_q;
    code_d  = code_q;
    votes_d = votes_q;
    limit_d = limit_q;
    pending_d       = pending_q;
    pending_lower_d = pending_lower_q;

    if (!run) begin
      state_d = Idle;
      timer_d = '0;
      votes_d = '0;
    end else begin
      case (state_q)
        Idle: begin
          state_d = Search;
          bit_d   = 3'd5;
          code_d  = 6'b10_0000;
          limit_d = 1'b0;
          pending_d = 1'b0;
        end

        Search: begin
          if (!decide) begin
            timer_d = timer_q + 1'b1;
          end else begin
            timer_d = '0;
            if (bit_q == 3'd0) begin
              code_d  = kept;
              state_d = Track;
            end else begin
              code_d = kept | (trial >> 1);
              bit_d  = bit_q - 1'b1;
            end
          end
        end

        Track: begin
          timer_d = refresh ? '0 : timer_q + 1'b1;
          if (sample) votes_d = votes_q + VoteBits'(duty_hi);
          // A refresh only records its decision unless the one before
          // agreed, so a detector that flips at the best code holds the code.
          if (refresh) begin
            votes_d = '0;
            if (!pending_q || pending_lower_q != lower) begin
              pending_d       = 1'b1;
              pending_lower_d = lower;
            end else begin
              pending_d = 1'b0;
              if ((lower && code_q == 6'd0) || (!lower && code_q == 6'd63)) begin
                limit_d = 1'b1;
              end else begin
                limit_d = 1'b0;
                code_d  = lower ? code_q - 1'b1 : code_q + 1'b1;
              end
            end
          end
        end

        default: state_d = Idle;
      endcase
    end
  end

  // PIN REGISTER
  // Registered so that the corrector's trim lines never see the mux switch.
  logic [5:0] trim_q;
  logic [5:0] trim_d;

  assign trim_d = manual_i ? manual_code_i : code_q;

  // DECISION REGISTERS
  // In lock the decisions move only at the votes and the refresh, and the pin
  // register one edge after the code.
  logic decision_clk;
  logic decision_enable;

  assign decision_enable = !rst_ni || (run ? state_q != Track : state_q != Idle) || sample ||
                           refresh || trim_d != trim_q;

  clock_gate u_decision_gate (
    .clk_i   (clk_i),
    .enable_i(decision_enable),
    .clk_o   (decision_clk)
  );

  always_ff @(posedge decision_clk or negedge rst_ni) begin : decision_registers
    if (!rst_ni) begin
      state_q <= Idle;
      bit_q   <= 3'd5;
      code_q  <= CodeReset;
      votes_q <= '0;
      limit_q <= 1'b0;
      pending_q       <= 1'b0;
      pending_lower_q <= 1'b0;
      trim_q  <= CodeReset;
    end else begin
      state_q <= state_d;
      bit_q   <= bit_d;
      code_q  <= code_d;
      votes_q <= votes_d;
      limit_q <= limit_d;
      pending_q       <= pending_d;
      pending_lower_q <= pending_lower_d;
      trim_q  <= trim_d;
    end
  end

  // TIMER
  // The low bits count every cycle in track. The high bits move only on their
  // carry and when the timer clears, so they get a gate of their own.
  logic [TimerBits-1:SpacingBits] timer_high_q;
  logic [SpacingBits-1:0]         timer_low_q;
  logic                           timer_clk;
  logic                           timer_enable;

  assign timer_q      = {timer_high_q, timer_low_q};
  assign timer_enable = !rst_ni || (!run && state_q != Idle) || decide || refresh ||
                        timer_low_q == '1;

  clock_gate u_timer_gate (
    .clk_i   (clk_i),
    .enable_i(timer_enable),
    .clk_o   (timer_clk)
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin : timer_low
    if (!rst_ni) begin
      timer_low_q <= '0;
    end else begin
      timer_low_q <= timer_d[SpacingBits-1:0];
    end
  end

  always_ff @(posedge timer_clk or negedge rst_ni) begin : timer_high
    if (!rst_ni) begin
      timer_high_q <= '0;
    end else begin
      timer_high_q <= timer_d[TimerBits-1:SpacingBits];
    end
  end

  // READY FLAG
  // On the free clock, because it must fall at the same edge as lock and the
  // decision gate cannot see that edge coming. It rises one edge after the
  // pin register takes the search's last code, so the corrector has run on
  // that code for a whole cycle. In manual trim it follows lock and gives no
  // such cycle. It stays high at the edge where the pin register takes a newly
  // written manual code, so the corrector settles on that code in the cycle
  // after ready has already been seen.
  logic ready_q;
  logic ready_d;

  assign ready_d = lock_next_i && (manual_i || (state_q == Track && (ready_q || timer_q != '0)));

  always_ff @(posedge clk_i or negedge rst_ni) begin : ready_register
    if (!rst_ni) begin
      ready_q <= 1'b0;
    end else begin
      ready_q <= ready_d;
    end
  end

  assign trim_o  = trim_q;
  assign limit_o = limit_q;
  assign ready_o = ready_q;

`ifndef SYNTHESIS
  initial begin : check_parameters
    assert (VoteSamples % 2 == 1) else $error("VoteSamples must be odd");
    assert (VoteSpacing >= 2 && (VoteSpacing & (VoteSpacing - 1)) == 0)
      else $error("VoteSpacing must be a power of two");
    assert (RefreshCycles % VoteSpacing == 0 && VoteStart > SettleCycles)
      else $error("RefreshCycles too short for the votes");
    assert (SettleCycles >= 5) else $error("SettleCycles shorter than the synchroniser path");
  end

  always @(posedge clk_i) begin : check_gates
    if (rst_ni && !decision_enable) begin
      assert ({state_d, bit_d, code_d, votes_d, limit_d, pending_d, pending_lower_d, trim_d} ==
              {state_q, bit_q, code_q, votes_q, limit_q, pending_q, pending_lower_q, trim_q})
        else $error("trim registers change behind a closed clock gate");
    end
    if (rst_ni && !timer_enable) begin
      assert (timer_d[TimerBits-1:SpacingBits] == timer_high_q)
        else $error("timer high bits change behind a closed clock gate");
    end
  end

  always @(posedge clk_i) begin : check_ready
    if (rst_ni) begin
      assert (!ready_q || lock_i) else $error("ready without lock");
      assert (!ready_q || state_q != Search) else $error("ready during the trim search");
    end
  end

  always @(posedge clk_i) begin : check_votes
    if (rst_ni && state_q == Track) begin
      assert (votes_q <= VoteBits'(VoteSamples)) else $error("%0d votes counted", votes_q);
    end
  end
`endif

endmodule
