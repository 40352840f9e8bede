`timescale 1ns/1ps
module bomrell_ctrl_tb;

  localparam int          Period      = 8;
  localparam logic [17:0] IntegPreset = 18'(16 << 12);
  localparam logic [31:0] FineReset   = 32'h0000_FFFF;

  logic              ref_clk = 1'b0;
  logic              rst_n = 1'b0;
  logic [7:0]        tdc_q = 8'hFF;
  logic [5:0]        coarse;
  logic [31:0]       fine;
  logic              div_rst;
  logic              bias_settle;
  logic              lock;
  logic              ready;
  logic signed [4:0] dbg_code;
  logic [17:0]       dbg_integ;
  logic              dbg_track;
  logic [3:0]        dbg_state;
  logic              dbg_cal_fail;
  logic              dbg_loop_enable;
  logic              div_clk = 1'b0;
  logic [7:0]        reg_rdata;
  logic [5:0]        dcc_trim;
  int                failures = 0;
  int                unknown_outputs = 0;
  int                checked_edges = 0;

  // Manual mode from reset with a short bias wait, as the cosimulation runs it.
  bomrell_ctrl #(
    .ControlReset  (8'h01),
    .CoarsePreset  (6'd32),
    .IntegPreset   (IntegPreset),
    .BiasWaitCycles(4)
  ) u_dut (
    .ref_clk        (ref_clk),
    .rst_n          (rst_n),
    .div_clk        (div_clk),
    .tdc_q          (tdc_q),
    .duty_hi        (1'b0),
    .reg_addr       (3'd0),
    .reg_wdata      (8'h00),
    .reg_we         (1'b0),
    .reg_rdata      (reg_rdata),
    .coarse         (coarse),
    .fine           (fine),
    .div_rst        (div_rst),
    .bias_settle    (bias_settle),
    .lock           (lock),
    .ready          (ready),
    .dcc_trim       (dcc_trim),
    .dbg_code       (dbg_code),
    .dbg_integ      (dbg_integ),
    .dbg_track      (dbg_track),
    .dbg_state      (dbg_state),
    .dbg_cal_fail   (dbg_cal_fail),
    .dbg_loop_enable(dbg_loop_enable)
  );

  // AUTOMATIC START
  // A second copy leaves reset with the defaults: band search and all. Its
  // div_clk runs at exactly 125 MHz whatever the coarse code, so the bit 0
  // trial counts exactly 2048 and the search ends without a neighbour count.
  logic              auto_rst_n = 1'b0;
  logic [7:0]        auto_tdc_q = 8'h0F;
  logic [2:0]        auto_addr = 3'd4;
  logic [7:0]        auto_wdata = 8'h00;
  logic              auto_we = 1'b0;
  logic [7:0]        auto_rdata;
  logic [5:0]        auto_coarse;
  logic [31:0]       auto_fine;
  logic              auto_div_rst;
  logic              auto_settle;
  int                auto_settle_at;
  logic              auto_lock;
  logic              auto_ready;
  logic [5:0]        auto_trim;
  logic              auto_duty_hi;
  logic [3:0]        auto_state;
  logic              auto_cal_fail;
  logic              auto_enable;

  bomrell_ctrl u_auto (
    .ref_clk        (ref_clk),
    .rst_n          (auto_rst_n),
    .div_clk        (div_clk),
    .tdc_q          (auto_tdc_q),
    .duty_hi        (auto_duty_hi),
    .reg_addr       (auto_addr),
    .reg_wdata      (auto_wdata),
    .reg_we         (auto_we),
    .reg_rdata      (auto_rdata),
    .coarse         (auto_coarse),
    .fine           (auto_fine),
    .div_rst        (auto_div_rst),
    .bias_settle    (auto_settle),
    .lock           (auto_lock),
    .ready          (auto_ready),
    .dcc_trim       (auto_trim),
    .dbg_code       (),
    .dbg_integ      (),
    .dbg_track      (),
    .dbg_state      (auto_state),
    .dbg_cal_fail   (auto_cal_fail),
    .dbg_loop_enable(auto_enable)
  );

  // The duty crosses 50 % between trim codes 20 and 21.
  assign #20 auto_duty_hi = auto_trim >= 6'd21;

  logic alternate = 1'b0;

  always @(negedge ref_clk) begin : alternate_codes
    if (alternate) #0.5 tdc_q = (tdc_q == 8'h0F) ? 8'h07 : 8'h0F;
  end

  // Codes alternate between +1 and -1 once the loop runs, as in lock.
  always @(negedge ref_clk) begin
    #0.5 auto_tdc_q = (auto_tdc_q == 8'h0F) ? 8'h07 : 8'h0F;
  end

  task automatic auto_write(input int address, input int value);
    @(negedge ref_clk);
    auto_addr  = 3'(address);
    auto_wdata = 8'(value);
    auto_we    = 1'b1;
    @(negedge ref_clk);
    auto_we    = 1'b0;
    auto_addr  = 3'd4;
  endtask

  int auto_cycles;
  int auto_search_at;
  int auto_enable_at;
  int auto_lock_at;
  int auto_ready_at;
  bit auto_ready_apart; // ready and lock seen apart

  initial begin : automatic_start
    #(Period * 2 + 1) auto_rst_n = 1'b1;
    auto_cycles    = 0;
    auto_search_at = -1;
    auto_settle_at = -1;
    auto_enable_at = -1;
    auto_lock_at   = -1;
    auto_ready_at  = -1;
    auto_ready_apart = 1'b0;
    while (auto_lock_at < 0 && auto_cycles < 20000) begin
      @(posedge ref_clk);
      #0.5;
      auto_cycles++;
      if (auto_state == 4'd2 && auto_search_at < 0) auto_search_at = auto_cycles;
      if (auto_settle !== 1'b1 && auto_settle_at < 0) auto_settle_at = auto_cycles;
      if (auto_enable && auto_enable_at < 0) auto_enable_at = auto_cycles;
      if (auto_lock) auto_lock_at = auto_cycles;
      if (auto_ready) auto_ready_apart = 1'b1;
    end
    while (auto_lock_at > 0 && auto_ready_at < 0 && auto_cycles < auto_lock_at + 200) begin
      @(posedge ref_clk);
      #0.5;
      auto_cycles++;
      if (auto_ready) auto_ready_at = auto_cycles;
    end
  end

  // Ready must never be high without lock, on any edge of the run.
  always @(posedge ref_clk) begin : auto_ready_check
    #0.5;
    if (auto_ready && !auto_lock) auto_ready_apart = 1'b1;
  end

  // A free-running div_clk at the reference frequency keeps the activity check quiet.
  initial begin
    #1.7;
    forever #(Period / 2) div_clk = ~div_clk;
  end

  // Rising edges at 4 ns + k * 8 ns, as in the cosimulation deck.
  initial begin
    #(Period / 2);
    forever begin
      ref_clk = 1'b1;
      #(Period / 2) ref_clk = 1'b0;
      #(Period / 2);
    end
  end

  function automatic int ones(input logic [31:0] bits);
    ones = 0;
    for (int i = 0; i < 32; i++) ones += int'(bits[i]);
  endfunction

  task automatic report(input bit ok, input string text);
    if (ok) begin
      $display("PASS bomrell_ctrl %s", text);
    end else begin
      $display("FAIL bomrell_ctrl %s", text);
      failures++;
    end
  endtask

  // UNKNOWN OUTPUTS
  // Every output is sampled just after each edge of ref_clk from the first on.
  always @(ref_clk) begin
    #0.1;
    checked_edges++;
    // XOR reduction: any x or z bit makes the result x.
    if ((^{coarse, fine, div_rst, bias_settle, lock, ready, dbg_code, dbg_integ, dbg_track, dbg_state,
           dbg_cal_fail, dbg_loop_enable, reg_rdata, dcc_trim}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 5) $display("FAIL bomrell_ctrl unknown output at %0t", $time);
    end
  end

  // DIVIDER RESET EDGES
  // div_rst may only move on a rising edge of ref_clk or on reset.
  int div_rst_misplaced = 0;
  always @(div_rst) begin
    if (rst_n === 1'b1 && ($realtime % Period) != Period / 2) div_rst_misplaced++;
  end

  // Reset asserted between edges and released just after a falling edge.
  task automatic restart(input logic [7:0] pattern);
    rst_n = 1'b0;
    tdc_q = pattern;
    #(3 * Period);
    @(negedge ref_clk);
    #1 rst_n = 1'b1;
  endtask

  task automatic wait_enable(output int edges);
    edges = 0;
    while (u_dut.loop_enable !== 1'b1 && edges < 100) begin
      @(posedge ref_clk);
      edges++;
      #0.5;
    end
  endtask

  int  edges;
  int  fine_count;
  int  fine_early;
  int  fine_total;
  int  track_edges;
  int  lock_edges;
  int  frozen_moves;
  logic [31:0] fine_held;

  initial begin
    // IN RESET
    #16;
    report(div_rst === 1'b1 && bias_settle === 1'b1 && lock === 1'b0 && coarse === 6'd32 &&
           fine === FineReset && dbg_integ === 18'd0,
           $sformatf("in reset: div_rst=%b bias_settle=%b lock=%b coarse=%0d fine=%h", div_rst,
                     bias_settle, lock, coarse, fine));

    // RAMP AND CLAMP
    // Full-scale code from reset: 144 LSB a cycle from the first update, then
    // the clamp at 32 units.
    #(50 - 16) rst_n = 1'b1;
    wait_enable(edges);
    @(posedge ref_clk);
    #0.5;
    fine_count = int'(dbg_integ);
    repeat (100) @(posedge ref_clk);
    #0.5;
    report(int'(dbg_integ) - fine_count == 144 * 100,
           $sformatf("integrator rises %0d LSB in 100 cycles at code +9", int'(dbg_integ) - fine_count));
    repeat (400) @(posedge ref_clk);
    #0.5;
    report(dbg_integ == 18'(32 << 12) && ones(fine) == 32, "integrator and fine clamped at 32 units");

    // DIVIDER RELEASE
    restart(8'hFF);
    edges = 0;
    while (div_rst === 1'b1 && edges < 100) begin
      @(posedge ref_clk);
      edges++;
      #0.5;
    end
    report(edges == 11, $sformatf("div_rst falls on rising edge %0d after rst_n", edges));

    // FROZEN CODES
    // Held at full scale, the code must not reach fine before the enable.
    fine_held = fine;
    frozen_moves = 0;
    for (int n = 0; n < 2; n++) begin
      @(posedge ref_clk);
      #0.5;
      if (fine !== FineReset || dbg_integ !== IntegPreset) frozen_moves++;
    end
    @(posedge ref_clk);
    #0.5;
    report(frozen_moves == 0 && fine_held === FineReset && ones(fine) > 16,
           $sformatf("codes frozen for 2 cycles after div_rst falls, fine %0d on the third",
                     ones(fine)));

    // LATENCY
    // A comparison's code is captured at the next rising edge and must reach
    // fine at the edge after that, and not before.
    tdc_q = 8'h00;
    repeat (8) @(posedge ref_clk);
    #0.5;
    fine_count = ones(fine);
    tdc_q = 8'hFF;
    @(posedge ref_clk);
    #0.5;
    fine_early = ones(fine);
    @(posedge ref_clk);
    #0.5;
    report(fine_early < fine_count + 3 && ones(fine) >= fine_count + 3,
           $sformatf("R7 code -7 to +9 moves fine from %0d to %0d at the second rising edge, %0d at the first",
                     fine_count, ones(fine), fine_early));

    // SIGN
    restart(8'h0F);
    repeat (200) @(posedge ref_clk);
    fine_total = 0;
    for (int n = 0; n < 256; n++) begin
      @(posedge ref_clk);
      #0.5;
      fine_total += ones(fine);
    end
    report(dbg_integ > IntegPreset && fine_total > 16 * 256,
           $sformatf("code +1 raises fine: integrator %0d, mean fine %0.3f", dbg_integ,
                     fine_total / 256.0));
    restart(8'h07);
    repeat (200) @(posedge ref_clk);
    fine_total = 0;
    for (int n = 0; n < 256; n++) begin
      @(posedge ref_clk);
      #0.5;
      fine_total += ones(fine);
    end
    report(dbg_integ < IntegPreset && fine_total < 16 * 256,
           $sformatf("code -1 lowers fine: integrator %0d, mean fine %0.3f", dbg_integ,
                     fine_total / 256.0));

    // ONE-SIDED CODES
    // A run of +1 codes holds acquire, since the frequency has not settled.
    restart(8'h0F);
    wait_enable(edges);
    track_edges = 0;
    while (dbg_track !== 1'b1 && track_edges < 200) begin
      @(posedge ref_clk);
      track_edges++;
      #0.5;
    end
    report(dbg_track === 1'b0, $sformatf("200 codes of +1 stay in acquire (track %b)", dbg_track));

    // TRACK AND LOCK
    // Codes alternate between +1 and -1, as in lock.
    restart(8'h07);
    wait_enable(edges);
    alternate = 1'b1;
    track_edges = 0;
    while (dbg_track !== 1'b1 && track_edges < 200) begin
      @(posedge ref_clk);
      track_edges++;
      #0.5;
    end
    lock_edges = 0;
    while (lock !== 1'b1 && lock_edges < 200) begin
      @(posedge ref_clk);
      lock_edges++;
      #0.5;
    end
    alternate = 1'b0;
    report(track_edges == 32 && lock_edges == 64,
           $sformatf("track after %0d quiet cycles, lock %0d cycles later", track_edges,
                     lock_edges));

    // A large code restarts the quiet count.
    restart(8'h0F);
    wait_enable(edges);
    alternate = 1'b1;
    repeat (20) @(posedge ref_clk);
    alternate = 1'b0;
    tdc_q = 8'h03;
    @(posedge ref_clk);
    tdc_q = 8'h0F;
    alternate = 1'b1;
    track_edges = 0;
    while (dbg_track !== 1'b1 && track_edges < 200) begin
      @(posedge ref_clk);
      track_edges++;
      #0.5;
    end
    alternate = 1'b0;
    report(track_edges == 32,
           $sformatf("code -3 restarts the count, track %0d edges after it", track_edges));

    // ASYNCHRONOUS RESET
    repeat (100) @(posedge ref_clk);
    #1.3 rst_n = 1'b0;
    #0.1;
    report(div_rst === 1'b1 && lock === 1'b0 && fine === FineReset && dbg_track === 1'b0,
           "reset mid-run clears the loop at once");
    #(5 * Period) rst_n = 1'b1;
    repeat (20) @(posedge ref_clk);

    // AUTOMATIC START RESULTS
    wait (auto_lock_at > 0 || auto_cycles >= 20000);
    report(auto_search_at == 259 && auto_enable_at == 259 + 7362 + 7 && auto_lock_at == auto_enable_at + 96 &&
           auto_lock_at < 12500 && auto_rdata == 8'b1000_1101,
           $sformatf("automatic start: search at edge %0d, loop enable at %0d, lock at %0d (%0.2f us), status %b",
                     auto_search_at, auto_enable_at, auto_lock_at, auto_lock_at * 0.008, auto_rdata));

    report(auto_settle_at == auto_search_at,
           $sformatf("bias settle switch opens at edge %0d, with the search at %0d",
                     auto_settle_at, auto_search_at));

    // DUTY-CYCLE TRIM
    // The search runs in the 49 edges after lock and leaves the code below 50 %.
    // Ready rises two edges after the last decision.
    repeat (60) @(posedge ref_clk);
    wait (auto_ready_at > 0 || auto_cycles >= auto_lock_at + 200);
    @(negedge ref_clk);
    auto_addr = 3'd7;
    #0.5;
    report(auto_trim == 6'd20 && auto_rdata == 8'd20,
           $sformatf("trim search after lock: pin %0d, read-back %h", auto_trim, auto_rdata));
    auto_addr = 3'd4;
    #0.5;
    report(auto_ready_at == auto_lock_at + 51 && !auto_ready_apart && auto_rdata == 8'b1100_1101,
           $sformatf("ready %0d edges after lock, never without lock, status %b",
                     auto_ready_at - auto_lock_at, auto_rdata));

    // REGISTER PORT
    // Manual mode and a restart through the port: the coarse override must
    // reach the coarse output and the status must show the restart.
    auto_write(1, 45);
    auto_write(2, 8'h50);
    auto_write(0, 8'h03);
    @(posedge ref_clk);
    #0.5;
    report(auto_state == 4'd3, $sformatf("restart strobe: state %0d", auto_state));
    @(posedge ref_clk);
    #0.5;
    report(auto_coarse == 6'd45 && auto_fine == 32'h000F_FFFF && !auto_lock && !auto_ready &&
           !auto_ready_apart,
           $sformatf("manual restart: coarse %0d, fine %h (20 units), lock %b, ready %b", auto_coarse,
                     auto_fine, auto_lock, auto_ready));
    auto_write(7, 8'h40 | 8'd23);
    @(posedge ref_clk);
    #0.5;
    auto_addr = 3'd7;
    #0.5;
    report(auto_trim == 6'd23 && auto_rdata == 8'h57,
           $sformatf("manual DCC trim 23 written through the port: pin %0d, read-back %h", auto_trim,
                     auto_rdata));
    auto_addr = 3'd4;

    // SUMMARY
    report(div_rst_misplaced == 0, $sformatf("div_rst moved off a rising edge %0d times",
                                             div_rst_misplaced));
    report(unknown_outputs == 0, $sformatf("reset test: unknown_outputs=%0d over %0d edges",
                                           unknown_outputs, checked_edges));
    $display("RESULT failures=%0d unknown_outputs=%0d", failures, unknown_outputs);
    if (failures != 0) begin
      $fatal(1, "FAIL bomrell_ctrl_tb failures=%0d", failures);
    end
    $display("PASS bomrell_ctrl_tb failures=0");
    $finish;
  end

endmodule
