// Loop controller of the Bomrell PLL.
module bomrell_ctrl #(
  // start-up
  parameter logic [7:0]  ControlReset   = 8'h00,         // bit 0: manual mode from reset
  parameter logic [5:0]  CoarsePreset   = 6'd32,         // coarse override at reset
  parameter logic [17:0] IntegPreset    = 18'(16 << 12), // manual preset, 6.12 fine units
  parameter logic [5:0]  DccTrimReset   = 6'd32,
  parameter int          BiasWaitCycles = 256,
  parameter int          DivResetCycles = 4,
  parameter int          AcquireTimeout = 4000,
  // band search
  parameter int          Window5        = 1024,
  parameter int          Window4        = 1024,
  parameter int          Window3        = 1024,
  parameter int          Window2        = 1024,
  parameter int          Window1        = 1024,
  parameter int          Window0        = 2048,
  parameter int          CountUnits     = 11469,         // 2.8 units a count
  // filter
  parameter int          KpAcquire      = 1152,
  parameter int          KiAcquire      = 16,
  parameter int          KpTrack        = 192,
  parameter int          KiTrack        = 1,
  parameter int          SlewCode       = 5,
  parameter int          BoostShift     = 1,             // integrator step x2 on a long one-sided run
  parameter int          SettleShift    = 3,             // integrator step x8 while a handover settles
  parameter int          HandoverUnits  = 59392,         // 14.5 units
  parameter int          HandoverHold   = 16,
  // lock
  parameter int          AcquireCycles  = 32,
  parameter int          LockCycles     = 64,
  // duty-cycle trim
  parameter int          DccSettle      = 8,             // trial to decision, cycles
  parameter int          DccRefresh     = 4096           // track step period, cycles
) (
  input  logic              ref_clk,
  input  logic              rst_n,           // asynchronous, active low
  input  logic              div_clk,
  input  logic [7:0]        tdc_q,
  input  logic              duty_hi,         // asynchronous, from the corrector
  input  logic [2:0]        reg_addr,
  input  logic [7:0]        reg_wdata,
  input  logic              reg_we,
  output logic [7:0]        reg_rdata,
  output logic [5:0]        coarse,
  output logic [31:0]       fine,
  output logic              div_rst,
  output logic              bias_settle,     // closes the bias filter's settle switch
  output logic              lock,
  output logic              ready,           // lock, and the duty trim done
  output logic [5:0]        dcc_trim,
  output logic signed [4:0] dbg_code,        // code as captured
  output logic [17:0]       dbg_integ,       // integrator, integer part in [17:12]
  output logic              dbg_track,
  output logic [3:0]        dbg_state,
  output logic              dbg_cal_fail,
  output logic              dbg_loop_enable
);

  localparam int FracBits    = 12;
  localparam int IntBits     = 6;
  localparam int Width       = IntBits + FracBits;
  localparam int Units       = 32;
  localparam int CountBits   = 12;
  localparam int CentreUnits = 16;
  localparam int Latency     = 2;  // reference edges from a comparison to the fine register

  localparam logic [3:0] StateSearch  = 4'd2; // sequencer state codes
  localparam logic [3:0] StateRestart = 4'd3;

  // The fine register leaves reset at the preset, so the DCO never sees an
  // empty bank.
  localparam int          ResetUnits = ControlReset[0] ? int'(IntegPreset[Width-1:FracBits])
                                                       : CentreUnits;
  localparam logic [32:0] FineFill   = (33'd1 << ResetUnits) - 33'd1;
  localparam logic [31:0] FineReset  = FineFill[31:0];

  // RESET SYNCHRONISER
  logic [1:0] rst_sync_q;
  logic       rst_sync_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin : reset_sync
    if (!rst_n) begin
      rst_sync_q <= 2'b00;
    end else begin
      rst_sync_q <= {rst_sync_q[0], 1'b1};
    end
  end

  assign rst_sync_n = rst_sync_q[1];

  // REGISTERS
  logic       lock_q;
  logic       track;
  logic       cal_fail;
  logic       loss;
  logic [3:0] state;
  logic [5:0] coarse_q;
  logic [Width-1:0] integ;
  logic       manual_mode;
  logic       restart;
  logic       hold;
  logic       handover_off;
  logic       slew_off;
  logic [5:0] coarse_override;
  logic [7:0] fine_override;
  logic [1:0] gain_select;
  logic       dcc_manual;
  logic [5:0] dcc_manual_code;
  logic [5:0] dcc_trim_q;
  logic       dcc_limit;
  logic       lock_next;
  logic       ready_q;

  regs #(
    .ControlReset(ControlReset),
    .CoarseReset (CoarsePreset),
    .FineReset   (IntegPreset[Width-1:10]),
    .GainReset   (2'd0),
    .DccTrimReset(DccTrimReset)
  ) u_regs (
    .clk_i            (ref_clk),
    .rst_ni           (rst_sync_n),
    .addr_i           (reg_addr),
    .wdata_i          (reg_wdata),
    .we_i             (reg_we),
    .rdata_o          (reg_rdata),
    .lock_i           (lock_q),
    .ready_i          (ready_q),
    .track_i          (track),
    .cal_fail_i       (cal_fail),
    .loss_i           (loss),
    .state_i          (state),
    .coarse_i         (coarse_q),
    .integ_i          (integ),
    .dcc_trim_i       (dcc_trim_q),
    .dcc_limit_i      (dcc_limit),
    .manual_o         (manual_mode),
    .restart_o        (restart),
    .hold_o           (hold),
    .handover_off_o   (handover_off),
    .slew_off_o       (slew_off),
    .coarse_override_o(coarse_override),
    .fine_override_o  (fine_override),
    .gain_select_o    (gain_select),
    .dcc_manual_o     (dcc_manual),
    .dcc_trim_o       (dcc_manual_code)
  );

  // DIV_CLK COUNT
  logic [CountBits-1:0] div_count;

  div_counter #(
    .CountBits(CountBits)
  ) u_div_counter (
    .div_clk_i(div_clk),
    .ref_clk_i(ref_clk),
    .rst_ni   (rst_n),
    .count_o  (div_count)
  );

  // SEQUENCER AND BAND SEARCH
  logic             search_start;
  logic             search_done;
  logic             search_fail;
  logic [5:0]       search_coarse;
  logic [Width-1:0] search_preset;
  logic             manual;
  logic             div_rst_q;
  logic             bias_settle_q;
  logic             loop_enable;

  sequencer #(
    .BiasWaitCycles(BiasWaitCycles),
    .DivResetCycles(DivResetCycles),
    .AcquireTimeout(AcquireTimeout)
  ) u_sequencer (
    .clk_i         (ref_clk),
    .rst_ni        (rst_sync_n),
    .manual_i      (manual_mode),
    .restart_i     (restart),
    .search_done_i (search_done),
    .search_fail_i (search_fail),
    .track_i       (track),
    .lock_i        (lock_q),
    .loss_i        (loss),
    .state_o       (state),
    .search_start_o(search_start),
    .manual_o      (manual),
    .div_rst_o     (div_rst_q),
    .bias_settle_o (bias_settle_q),
    .loop_enable_o (loop_enable),
    .cal_fail_o    (cal_fail)
  );

  band_search #(
    .CountBits  (CountBits),
    .FracBits   (FracBits),
    .IntBits    (IntBits),
    .Window5    (Window5),
    .Window4    (Window4),
    .Window3    (Window3),
    .Window2    (Window2),
    .Window1    (Window1),
    .Window0    (Window0),
    .NeighbourWindow(Window0),
    .CountUnits (CountUnits),
    .CentreUnits(CentreUnits)
  ) u_band_search (
    .clk_i      (ref_clk),
    .rst_ni     (rst_sync_n),
    .start_i    (search_start),
    .div_count_i(div_count),
    .busy_o     (),
    .done_o     (search_done),
    .fail_o     (search_fail),
    .coarse_o   (search_coarse),
    .preset_o   (search_preset),
    .count_o    ()
  );

  // TDC CAPTURE
  // tdc_q settles within half a period of the comparison and is captured at
  // the next rising edge, so the code has a whole cycle to the fine register
  // and the loop two cycles of latency.
  logic [7:0]        tdc_capture_q;
  logic [3:0]        ones;
  logic signed [4:0] code;
  logic              boost_pos;
  logic              boost_neg;

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin : tdc_capture
    if (!rst_sync_n) begin
      tdc_capture_q <= 8'h00;
    end else begin
      tdc_capture_q <= tdc_q;
    end
  end

  tdc_decode #(
    .Stages  (8),
    .CodeBits(5)
  ) u_tdc_decode (
    .tdc_q_i(tdc_capture_q),
    .ones_o (ones),
    .code_o (code)
  );

  // LOCK
  lock_detect #(
    .CodeBits     (5),
    .CountBits    (CountBits),
    .AcquireCycles(AcquireCycles),
    .LockCycles   (LockCycles)
  ) u_lock_detect (
    .clk_i      (ref_clk),
    .rst_ni     (rst_sync_n),
    .enable_i   (loop_enable),
    .code_i     (code),
    .div_count_i(div_count),
    .track_o    (track),
    .lock_o     (lock_q),
    .lock_next_o(lock_next),
    .loss_o     (loss),
    .boost_run_o(),
    .boost_pos_o(boost_pos),
    .boost_neg_o(boost_neg)
  );

  // COARSE HANDOVER
  logic               step_down;
  logic               step_up;
  logic signed [Width:0] shift;
  logic               boost;
  logic               settling;

  coarse_handover #(
    .FracBits     (FracBits),
    .IntBits      (IntBits),
    .HandoverUnits(HandoverUnits),
    .HandoverHold (HandoverHold)
  ) u_coarse_handover (
    .clk_i   (ref_clk),
    .rst_ni  (rst_sync_n),
    .enable_i(loop_enable && track && !handover_off && !hold),
    .integ_i (integ),
    .coarse_i(coarse_q),
    .code_i  (code),
    .down_o  (step_down),
    .up_o    (step_up),
    .shift_o (shift),
    .boost_o (boost),
    .settling_o(settling)
  );

  // COARSE REGISTER
  always_ff @(posedge ref_clk or negedge rst_sync_n) begin : coarse_register
    if (!rst_sync_n) begin
      coarse_q <= CoarsePreset;
    end else if (state == StateSearch) begin
      coarse_q <= search_coarse;
    end else if (state == StateRestart && manual) begin
      coarse_q <= coarse_override;
    end else if (step_down) begin
      coarse_q <= coarse_q - 1'b1;
    end else if (step_up) begin
      coarse_q <= coarse_q + 1'b1;
    end
  end

  // FILTER SETTING AND PRESET
  // Gain select 1 forces the acquire gains and 2 the track gains; both turn
  // off the slew rule and the hold after a handover.
  logic             automatic_gains;
  logic             filter_track;
  logic [Width-1:0] preset;

  assign automatic_gains = gain_select == 2'd0 || gain_select == 2'd3;
  assign filter_track    = automatic_gains ? track : gain_select == 2'd2;
  assign preset          = manual ? {fine_override, IntegPreset[9:0]} : search_preset;

  // FILTER, MODULATOR, DECODE
  logic signed [Width+2:0] base;
  logic signed [Width+2:0] p_term;
  logic [IntBits-1:0]      count;
  logic [Units-1:0]        fine_d;
  logic [Units-1:0]        fine_q;
  logic                    acquire_gains;

  loop_filter #(
    .FracBits (FracBits),
    .IntBits  (IntBits),
    .Stages   (8),
    .FineMax  (Units),
    .KpAcquire(KpAcquire),
    .KiAcquire(KiAcquire),
    .KpTrack  (KpTrack),
    .KiTrack  (KiTrack),
    .SlewCode (SlewCode),
    .BoostShift(BoostShift),
    .SettleShift(SettleShift),
    .HandoverUnits(HandoverUnits)
  ) u_loop_filter (
    .clk_i      (ref_clk),
    .rst_ni     (rst_sync_n),
    .load_i     (~loop_enable),
    .hold_i     (hold),
    .track_i    (filter_track),
    .fast_i     (automatic_gains && boost),
    .slew_i     (automatic_gains && !slew_off),
    .boost_pos_i(automatic_gains && track && boost_pos),
    .boost_neg_i(automatic_gains && track && boost_neg),
    .settle_i   (automatic_gains && settling),
    .ones_i     (ones),
    .preset_i   (preset),
    .down_i     (step_down),
    .up_i       (step_up),
    .base_o     (base),
    .p_term_o   (p_term),
    .word_o     (),
    .integ_o    (integ),
    .acquire_o  (acquire_gains)
  );

  sigma_delta #(
    .FracBits(FracBits),
    .IntBits (IntBits),
    .FineMax (Units)
  ) u_sigma_delta (
    .clk_i   (ref_clk),
    .rst_ni  (rst_sync_n),
    .enable_i(loop_enable),
    .base_i  (base),
    .p_term_i(p_term),
    .count_o (count)
  );

  thermometer #(
    .Units    (Units),
    .CountBits(IntBits)
  ) u_thermometer (
    .count_i(count),
    .fine_o (fine_d)
  );

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin : fine_register
    if (!rst_sync_n) begin
      fine_q <= FineReset;
    end else begin
      fine_q <= fine_d;
    end
  end

  // DUTY-CYCLE TRIM
  dcc_trim #(
    .CodeReset    (DccTrimReset),
    .SettleCycles (DccSettle),
    .RefreshCycles(DccRefresh)
  ) u_dcc_trim (
    .clk_i        (ref_clk),
    .rst_ni       (rst_sync_n),
    .lock_i       (lock_q),
    .lock_next_i  (lock_next),
    .manual_i     (dcc_manual),
    .manual_code_i(dcc_manual_code),
    .duty_hi_i    (duty_hi),
    .trim_o       (dcc_trim_q),
    .limit_o      (dcc_limit),
    .ready_o      (ready_q)
  );

  // OUTPUTS
  assign coarse          = coarse_q;
  assign fine            = fine_q;
  assign div_rst         = div_rst_q;
  assign bias_settle     = bias_settle_q;
  assign lock            = lock_q;
  assign ready           = ready_q;
  assign dcc_trim        = dcc_trim_q;
  assign dbg_code        = code;
  assign dbg_integ       = integ;
  assign dbg_track       = track;
  assign dbg_state       = state;
  assign dbg_cal_fail    = cal_fail;
  assign dbg_loop_enable = loop_enable;

`ifndef SYNTHESIS
  // R7 LATENCY
  // The fine count at an edge must follow from tdc_q as it stood Latency - 1
  // edges before, the comparison being Latency edges back. The count is
  // rebuilt here from that tdc_q and the state before the edge.
  int expected_count;
  bit latency_pending = 1'b0;
  logic [Latency-2:0][7:0] tdc_seen;

  function automatic int ones_of(logic [31:0] bits);
    int total = 0;
    for (int i = 0; i < 32; i++) total += int'(bits[i]);
    return total;
  endfunction

  always @(posedge ref_clk) begin : latency_expect
    longint kp;
    longint sum;
    longint ceiling;
    longint rounded;
    longint total;
    kp      = acquire_gains ? KpAcquire : KpTrack;
    ceiling = longint'(Units) << FracBits;
    sum     = longint'(integ) + longint'(shift) +
              kp * longint'(2 * ones_of({24'd0, tdc_seen[Latency-2]}) - 7);
    if (sum < 0) sum = 0;
    if (sum > ceiling) sum = ceiling;
    rounded = ((sum % 4096) + longint'(u_sigma_delta.acc_q) + longint'(u_sigma_delta.lfsr_q[11:0])) / 4096;
    total   = sum / 4096 + rounded - longint'(u_sigma_delta.round_q);
    if (total < 0) total = 0;
    if (total > Units) total = Units;
    expected_count  = int'(total);
    latency_pending = rst_sync_n && loop_enable && !hold;
    for (int i = Latency - 2; i > 0; i--) tdc_seen[i] = tdc_seen[i - 1];
    tdc_seen[0] = tdc_q;
  end

  always @(negedge ref_clk) begin : check_latency
    if (latency_pending && rst_sync_n) begin
      assert (ones_of(fine_q) == expected_count)
        else $error("fine count %0d, expected %0d from tdc_q %0d edges before", ones_of(fine_q),
                    expected_count, Latency - 1);
    end
  end

  always @(posedge ref_clk) begin : check_frozen
    if (rst_sync_n) begin
      assert (loop_enable || count == preset[Width-1:FracBits])
        else $error("fine count %0d off the preset while the loop is disabled", count);
    end
  end

  always @(posedge ref_clk) begin : check_handover
    if (rst_sync_n && (step_down || step_up)) begin
      assert (track && loop_enable) else $error("coarse handover outside track");
    end
  end
`endif

endmodule
