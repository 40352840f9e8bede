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
  input  logic       manual_i,      // register value to the pin, search stopped
  input  logic [5:0] manual_code_i,
  input  logic       duty_hi_i,     // asynchronous, duty above 50 %
  output logic [5:0] trim_o,        // registered
  output logic       limit_o        // code held at 0 or 63 against the detector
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
  always_ff @(posedge clk_i or negedge rst_ni) begin : control
    if (!rst_ni) begin
      state_q <= Idle;
      timer_q <= '0;
      bit_q   <= 3'd5;
      code_q  <= CodeReset;
      votes_q <= '0;
      limit_q <= 1'b0;
    end else if (!run) begin
      state_q <= Idle;
      timer_q <= '0;
      votes_q <= '0;
    end else begin
      case (state_q)
        Idle: begin
          state_q <= Search;
          bit_q   <= 3'd5;
          code_q  <= 6'b10_0000;
          limit_q <= 1'b0;
        end

        Search: begin
          if (!decide) begin
            timer_q <= timer_q + 1'b1;
          end else begin
            timer_q <= '0;
            if (bit_q == 3'd0) begin
              code_q  <= kept;
              state_q <= Track;
            end else begin
              code_q <= kept | (trial >> 1);
              bit_q  <= bit_q - 1'b1;
            end
          end
        end

        Track: begin
          timer_q <= refresh ? '0 : timer_q + 1'b1;
          if (sample) votes_q <= votes_q + VoteBits'(duty_hi);
          if (refresh) begin
            votes_q <= '0;
            if ((lower && code_q == 6'd0) || (!lower && code_q == 6'd63)) begin
              limit_q <= 1'b1;
            end else begin
              limit_q <= 1'b0;
              code_q  <= lower ? code_q - 1'b1 : code_q + 1'b1;
            end
          end
        end

        default: state_q <= Idle;
      endcase
    end
  end

  // PIN REGISTER
  // Registered so that the corrector's trim lines never see the mux switch.
  logic [5:0] trim_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin : pin_register
    if (!rst_ni) begin
      trim_q <= CodeReset;
    end else begin
      trim_q <= manual_i ? manual_code_i : code_q;
    end
  end

  assign trim_o  = trim_q;
  assign limit_o = limit_q;

`ifndef SYNTHESIS
  initial begin : check_parameters
    assert (VoteSamples % 2 == 1) else $error("VoteSamples must be odd");
    assert (VoteSpacing >= 2 && (VoteSpacing & (VoteSpacing - 1)) == 0)
      else $error("VoteSpacing must be a power of two");
    assert (RefreshCycles % VoteSpacing == 0 && VoteStart > SettleCycles)
      else $error("RefreshCycles too short for the votes");
    assert (SettleCycles >= 5) else $error("SettleCycles shorter than the synchroniser path");
  end

  always @(posedge clk_i) begin : check_votes
    if (rst_ni && state_q == Track) begin
      assert (votes_q <= VoteBits'(VoteSamples)) else $error("%0d votes counted", votes_q);
    end
  end
`endif

endmodule
