`timescale 1ns/1ps
module sequencer_tb;

  localparam logic [3:0] Reset    = 4'd0;
  localparam logic [3:0] BiasWait = 4'd1;
  localparam logic [3:0] Search   = 4'd2;
  localparam logic [3:0] Restart  = 4'd3;
  localparam logic [3:0] Acquire  = 4'd4;
  localparam logic [3:0] Track    = 4'd5;
  localparam logic [3:0] Failed   = 4'd6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       manual = 1'b0;
  logic       restart = 1'b0;
  logic       done = 1'b0;
  logic       fail = 1'b0;
  logic       track = 1'b0;
  logic       lock = 1'b0;
  logic       loss = 1'b0;
  logic [3:0] state;
  logic       start;
  logic       manual_active;
  logic       div_rst;
  logic       bias_settle;
  logic       loop_enable;
  logic       cal_fail;
  int         failures = 0;
  int         starts = 0;

  sequencer u_dut (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .manual_i      (manual),
    .restart_i     (restart),
    .search_done_i (done),
    .search_fail_i (fail),
    .track_i       (track),
    .lock_i        (lock),
    .loss_i        (loss),
    .state_o       (state),
    .search_start_o(start),
    .manual_o      (manual_active),
    .div_rst_o     (div_rst),
    .bias_settle_o (bias_settle),
    .loop_enable_o (loop_enable),
    .cal_fail_o    (cal_fail)
  );

  always #4 clk = ~clk;

  always @(posedge clk) begin
    #0.1;
    if (start) starts++;
  end

  // The track flag follows the loop enable as lock_detect's does.
  always @(posedge clk) begin
    #0.2;
    if (!loop_enable) begin
      track = 1'b0;
      lock  = 1'b0;
      loss  = 1'b0;
    end
  end

  task automatic report(input bit ok, input string text);
    if (ok) begin
      $display("PASS sequencer %s", text);
    end else begin
      $display("FAIL sequencer %s", text);
      failures++;
    end
  endtask

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #0.5;
  endtask

  // Edges until the state equals want, at most limit.
  task automatic until_state(input logic [3:0] want, input int limit, output int taken);
    taken = 0;
    while (state != want && taken < limit) begin
      @(posedge clk);
      #0.5;
      taken++;
    end
  endtask

  task automatic search_ends(input bit failed);
    @(negedge clk);
    done = 1'b1;
    fail = failed;
    @(negedge clk);
    done = 1'b0;
    fail = 1'b0;
    #4.5;
  endtask

  task automatic go_track();
    @(negedge clk) track = 1'b1;
    edges(1);
  endtask

  task automatic go_lock();
    @(negedge clk) lock = 1'b1;
    edges(1);
  endtask

  int taken;
  int high_edges;
  int low_edges;

  initial begin
    #10;
    report(state == Reset && div_rst && bias_settle && !loop_enable && !cal_fail,
           "reset state, div_rst and bias_settle high");
    @(negedge clk) rst_n = 1'b1;

    // BIAS WAIT AND SEARCH
    edges(256);
    report(state == BiasWait && bias_settle, "bias_settle high on the last edge of the bias wait");
    until_state(Search, 1000, taken);
    report(taken == 1 && starts == 1 && !div_rst && !bias_settle,
           $sformatf("search %0d edges after release (257), one start, divider running, settle open",
                     taken + 256));
    edges(500);
    report(state == Search && !loop_enable && starts == 1, "waits for the search");

    // RESTART TIMING
    search_ends(1'b0);
    report(state == Restart && div_rst, "restart after a good search, div_rst high");
    // search_ends returns after the second edge of the restart.
    high_edges = 2;
    while (div_rst && high_edges < 20) begin
      edges(1);
      if (div_rst) high_edges++;
    end
    low_edges = 0;
    while (!loop_enable && low_edges < 20) begin
      edges(1);
      low_edges++;
    end
    report(high_edges == 4 && low_edges == 2 && state == Acquire,
           $sformatf("div_rst high %0d edges (4), loop enabled %0d edges after it falls (2)",
                     high_edges, low_edges));

    // TRACK, LOCK AND LOSS
    go_track();
    report(state == Track, "track follows the flag");
    go_lock();
    edges(5000);
    report(state == Track && !cal_fail, "no timeout once locked");
    @(negedge clk) loss = 1'b1;
    edges(1);
    report(state == Search && starts == 2 && !loop_enable && !div_rst && !bias_settle,
           "loss in track starts a new search, with the settle switch left open");

    // TIMEOUT IN ACQUIRE
    search_ends(1'b0);
    until_state(Acquire, 20, taken);
    until_state(Search, 5000, taken);
    report(taken == 4000 && starts == 3 && u_dut.failures_q == 1,
           $sformatf("acquire times out after %0d cycles (4000), one failure", taken));

    // TIMEOUT IN TRACK WITHOUT LOCK
    search_ends(1'b0);
    until_state(Acquire, 20, taken);
    edges(100);
    go_track();
    until_state(Search, 5000, taken);
    report(taken == 3899 && u_dut.failures_q == 2,
           $sformatf("track without lock times out %0d cycles later (3899), two failures", taken));

    // THIRD FAILURE
    search_ends(1'b1);
    report(state == Failed && cal_fail && !loop_enable, "third failure: cal_fail");
    edges(200);
    report(state == Failed && cal_fail && starts == 4, "cal_fail holds, no further search");

    // RESTART STROBE
    @(negedge clk) restart = 1'b1;
    @(negedge clk) restart = 1'b0;
    #4.5;
    report(state == Search && !cal_fail && starts == 5 && u_dut.failures_q == 0 && !bias_settle,
           "restart from cal_fail searches again with the failures cleared, no bias wait");

    // LOCK CLEARS THE FAILURES
    search_ends(1'b1);
    search_ends(1'b1);
    report(state == Search && u_dut.failures_q == 2, "two failed searches in a row");
    search_ends(1'b0);
    until_state(Acquire, 20, taken);
    go_track();
    go_lock();
    @(negedge clk) loss = 1'b1;
    edges(1);
    search_ends(1'b1);
    search_ends(1'b1);
    report(state == Search && !cal_fail, "a lock clears the count, so two more failures do not fail");
    search_ends(1'b1);
    report(state == Failed && cal_fail, "the third failure after the lock sets cal_fail");

    // MANUAL MODE
    manual = 1'b1;
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    starts = 0;
    until_state(Restart, 1000, taken);
    report(taken == 257 && starts == 0 && manual_active && div_rst,
           $sformatf("manual: restart %0d edges after release, no search", taken));
    until_state(Acquire, 20, taken);
    until_state(Search, 5000, taken);
    report(taken == 4000 && starts == 1 && !manual_active && u_dut.failures_q == 1,
           "manual codes that cannot lock time out into a band search");
    search_ends(1'b0);
    report(state == Restart && !manual_active, "the search result is used, not the override");

    // RESTART IN MANUAL MODE
    until_state(Acquire, 20, taken);
    @(negedge clk) restart = 1'b1;
    @(negedge clk) restart = 1'b0;
    #4.5;
    report(state == Restart && manual_active && div_rst, "restart strobe in manual mode restarts the divider");

    $display("RESULT failures=%0d", failures);
    if (failures != 0) $fatal(1, "FAIL sequencer_tb failures=%0d", failures);
    $display("PASS sequencer_tb failures=0");
    $finish;
  end

endmodule
