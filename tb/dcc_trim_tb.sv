`timescale 1ns/1ps
module dcc_trim_tb;

  localparam int  Settle   = 8;
  localparam int  Refresh  = 4096;
  localparam int  Search   = 1 + 6 * Settle; // edges from lock to the last decision
  localparam int  Ready    = Search + 2;     // edges from lock to ready
  localparam real Period   = 8.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       lock = 1'b0;
  logic       lock_next = 1'b0;
  logic       manual = 1'b0;
  logic [5:0] manual_code = 6'd0;
  logic       duty_hi;
  logic [5:0] trim;
  logic       limit;
  logic       ready;
  int         failures = 0;

  // Reset code away from 32, so a lost parameter or a search that starts
  // from the held code shows.
  dcc_trim #(
    .CodeReset    (6'd17),
    .SettleCycles (Settle),
    .RefreshCycles(Refresh)
  ) u_dut (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .lock_i       (lock),
    .lock_next_i  (lock_next),
    .manual_i     (manual),
    .manual_code_i(manual_code),
    .duty_hi_i    (duty_hi),
    .trim_o       (trim),
    .limit_o      (limit),
    .ready_o      (ready)
  );

  always #(Period / 2) clk = ~clk;

  // Lock follows lock_next at the next rising edge, as the lock register does.
  always @(posedge clk) lock <= lock_next;

  // READY MONITOR
  int ready_apart = 0;     // edges with ready and not lock
  int ready_searching = 0; // edges with ready during a search

  always @(posedge clk) begin : ready_monitor
    #0.1;
    if (rst_n && ready && !lock) ready_apart++;
    if (rst_n && ready && u_dut.state_q == u_dut.Search) ready_searching++;
  end

  // DUTY MODEL
  // duty = d0 + gain x (code - 32) + drift, with the code that the pin held
  // delay ns ago. duty_hi is re-evaluated every 2.9 ns, off the clock grid.
  real  d0 = 50.0;         // %
  real  gain = 0.4;        // % a code
  real  offset = 0.0;      // detector threshold above 50 %
  real  drift = 0.0;       // % a us
  real  drift_from = 0.0;  // ns
  real  delay = 20.0;      // ns
  bit   detector_on = 1'b0; // duty_hi unknown while clear
  bit   forced = 1'b0;
  logic forced_level = 1'b0;
  logic [5:0] seen_code = 6'd17;

  always @(trim) seen_code <= #(delay) trim;

  function automatic real duty_at(input int code);
    return d0 + gain * (code - 32) + drift * ($realtime - drift_from) / 1000.0;
  endfunction

  initial begin : detector
    #1.3;
    forever begin
      if (forced) duty_hi = forced_level;
      else if (!detector_on) duty_hi = 1'bx;
      else duty_hi = duty_at(seen_code) > 50.0 + offset;
      #2.9;
    end
  end

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic set_drift(input real rate);
    d0 = duty_at(32);
    drift = rate;
    drift_from = $realtime;
  endtask

  // Code that a successive approximation on the static model ends on, and
  // the code nearest 50 %.
  function automatic int sar_code();
    int code = 0;
    for (int b = 5; b >= 0; b--)
      if (!(duty_at(code | (1 << b)) > 50.0 + offset)) code |= 1 << b;
    return code;
  endfunction

  function automatic int best_code();
    int best = 0;
    for (int code = 1; code < 64; code++)
      if (magnitude(duty_at(code) - 50.0) < magnitude(duty_at(best) - 50.0)) best = code;
    return best;
  endfunction

  task automatic report(input bit ok, input string text);
    if (ok) begin
      $display("PASS dcc_trim %s", text);
    end else begin
      $display("FAIL dcc_trim %s", text);
      failures++;
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #0.1;
  endtask

  task automatic set_lock(input logic value);
    @(negedge clk);
    #0.5 lock_next = value;
    @(posedge clk);
    #0.1;
  endtask

  // The edge after lock rises is edge 1. The trials seen at the pin are kept
  // in order, and ready_edges is the edge at which ready rose.
  int trials [$];
  int ready_edges;

  task automatic search(output int edges);
    trials.delete();
    set_lock(1'b1);
    edges = 0;
    while (u_dut.state_q != u_dut.Track && edges < 200) begin
      @(posedge clk);
      #0.1;
      edges++;
      if (edges >= 2 && (trials.size() == 0 || trials[$] != int'(trim))) trials.push_back(int'(trim));
    end
    @(posedge clk);
    #0.1;
    if (trials[$] != int'(trim)) trials.push_back(int'(trim));
    ready_edges = edges + 1;
    while (!ready && ready_edges < 200) begin
      @(posedge clk);
      #0.1;
      ready_edges++;
    end
  endtask

  task automatic unlock();
    set_lock(1'b0);
    cycles(1);
  endtask

  function automatic string trial_list();
    string text = "";
    foreach (trials[i]) text = {text, $sformatf(" %0d", trials[i])};
    return text;
  endfunction

  // Vote pattern: bit j drives duty_hi over the eight cycles that sample j
  // reads, and the rest of the refresh reads the opposite of the majority.
  logic [4:0] pattern = 5'b00000;
  bit         voting = 1'b0;

  always @(negedge clk) begin : vote_driver
    int index;
    if (voting) begin
      index = (int'(u_dut.timer_q) + 2 - (Refresh - 5 * 8)) / 8;
      if (int'(u_dut.timer_q) + 2 >= Refresh - 5 * 8 && index < 5) forced_level = pattern[index];
      else forced_level = $countones(pattern) < 3;
    end
  end

  int edges;
  int code_before;
  int expected;
  int best;
  int misses;
  int far;
  int steps;
  int step_edges [$];
  int worst_gap;
  bit unknown_seen;
  bit held;
  real worst_duty;

  initial begin
    // IN RESET AND BEFORE LOCK
    #20 rst_n = 1'b1;
    #0.1;
    report(trim === 6'd17 && limit === 1'b0 && ready === 1'b0,
           $sformatf("reset: trim %0d, limit %b, ready %b", trim, limit, ready));
    unknown_seen = 1'b0;
    repeat (300) begin
      @(posedge clk);
      #0.1;
      if ($isunknown(trim) || $isunknown(limit) || $isunknown(ready) || ready) unknown_seen = 1'b1;
    end
    report(!unknown_seen && trim == 6'd17 && u_dut.state_q == u_dut.Idle,
           "duty_hi unknown for 300 cycles before lock: outputs known, code held at 17");

    // SEARCH TIMING
    // One trial a Settle cycles; lock rises while duty_hi is still unknown
    // in the synchroniser, as it does when the detector starts with the PLL.
    d0 = 52.3;
    gain = 0.4;
    detector_on = 1'b1;
    search(edges);
    expected = sar_code();
    report(edges == Search && trials.size() == 7 && trials[0] == 32 && int'(trim) == expected &&
           !$isunknown(trim) && !$isunknown(limit),
           $sformatf("search at d0 52.3 %%: decision %0d edges after lock, pin%s, expected %0d",
                     edges, trial_list(), expected));
    report(trials[1] == 16 && trials[2] == 24 && trials[3] == 28 && trials[4] == 26,
           "trials 32, 16, 24, 28, 26 for a best code near 26");
    report(ready_edges == Ready && ready_apart == 0 && ready_searching == 0,
           $sformatf("ready %0d edges after lock, one after the last code reached the pin",
                     ready_edges));
    @(negedge clk);
    held = ready;
    unlock();
    report(held && !ready && ready_apart == 0, "ready falls at the edge where lock falls");

    // SWEEP
    // d0 from 44 to 56 % in steps of 0.5 %, two gains and both offset signs.
    misses = 0;
    far = 0;
    for (int g = 0; g < 2; g++) begin
      for (int s = 0; s < 2; s++) begin
        for (int step = 0; step <= 24; step++) begin
          gain = g == 0 ? 0.3 : 0.5;
          offset = s == 0 ? 0.15 : -0.15;
          d0 = 44.0 + 0.5 * step;
          search(edges);
          expected = sar_code();
          best = best_code();
          if (int'(trim) != expected || edges != Search || ready_edges != Ready) begin
            misses++;
            $display("FAIL dcc_trim sweep d0 %0.1f gain %0.1f offset %0.2f: code %0d, expected %0d, %0d edges, ready at %0d",
                     d0, gain, offset, trim, expected, edges, ready_edges);
          end
          if (int'(trim) - best > 1 || best - int'(trim) > 1) begin
            far++;
            $display("FAIL dcc_trim sweep d0 %0.1f gain %0.1f offset %0.2f: code %0d, best %0d",
                     d0, gain, offset, trim, best);
          end
          unlock();
        end
      end
    end
    report(misses == 0 && far == 0,
           $sformatf("100 searches: %0d off the expected code or ready time, %0d more than one code from the best",
                     misses, far));
    offset = 0.0;

    // SLOW DETECTOR
    // A detector that settles 36 ns after the pin still decides each trial.
    delay = 36.0;
    d0 = 47.9;
    gain = 0.3;
    search(edges);
    report(int'(trim) == sar_code(), $sformatf("detector delay 36 ns: code %0d, expected %0d",
                                               trim, sar_code()));
    unlock();
    delay = 20.0;

    // TRACK STEPS
    // A duty 2 % high: one step down every second refresh, exactly two
    // refresh periods apart, and ready held through them.
    d0 = 50.1;
    gain = 0.4;
    search(edges);
    code_before = int'(trim);
    d0 = 52.1;
    step_edges.delete();
    steps = 0;
    edges = 0;
    held = 1'b1;
    repeat (10 * Refresh + Refresh / 2) begin
      @(posedge clk);
      #0.1;
      edges++;
      if (!ready) held = 1'b0;
      if (int'(trim) != code_before) begin
        if (int'(trim) - code_before != 1 && code_before - int'(trim) != 1) steps = -100;
        steps++;
        step_edges.push_back(edges);
        code_before = int'(trim);
      end
    end
    worst_gap = 0;
    for (int i = 1; i < step_edges.size(); i++)
      if (step_edges[i] - step_edges[i - 1] != 2 * Refresh) worst_gap = step_edges[i] - step_edges[i - 1];
    report(steps == 5 && worst_gap == 0 && trim == 6'd26 && best_code() == 27 && !limit && held &&
           step_edges[0] > Refresh,
           $sformatf("2 %% step in track: %0d single steps %0d cycles apart, code %0d, best %0d",
                     steps, step_edges.size() > 1 ? step_edges[1] - step_edges[0] : 0, trim,
                     best_code()));

    // At the best code the track dithers by one code about 50 %.
    worst_duty = 0.0;
    repeat (4 * Refresh) begin
      @(posedge clk);
      #0.1;
      if (magnitude(duty_at(int'(trim)) - 50.0) > worst_duty) worst_duty = magnitude(duty_at(int'(trim)) - 50.0);
    end
    report(worst_duty <= gain, $sformatf("settled track within %0.2f %% of 50 %%", worst_duty));

    // RAMP
    // 2 % over 500 us from the searched code.
    unlock();
    d0 = 50.0;
    search(edges);
    set_drift(2.0 / 500.0);
    worst_duty = 0.0;
    repeat (62500) begin
      @(posedge clk);
      #0.1;
      if (magnitude(duty_at(int'(trim)) - 50.0) > worst_duty) worst_duty = magnitude(duty_at(int'(trim)) - 50.0);
    end
    set_drift(0.0);
    report(worst_duty <= 2.0 && int'(trim) <= 32 - 4,
           $sformatf("2 %% ramp over 500 us: worst %0.2f %% off 50 %%, code 32 to %0d", worst_duty,
                     trim));

    // VOTES
    // Three of five samples high decide down, two decide up, whatever the
    // level outside the samples. Each pattern is held for two refreshes, and
    // the code moves at the second.
    unlock();
    d0 = 50.0;
    search(edges);
    code_before = int'(trim);
    forced = 1'b1;
    voting = 1'b1;
    pattern = 5'b10101;
    cycles(Refresh);
    held = int'(trim) == code_before;
    cycles(Refresh);
    report(held && int'(trim) == code_before - 1,
           $sformatf("votes 10101 twice: code %0d held, then %0d", code_before, trim));
    code_before = int'(trim);
    pattern = 5'b01010;
    cycles(Refresh);
    held = int'(trim) == code_before;
    cycles(Refresh);
    report(held && int'(trim) == code_before + 1,
           $sformatf("votes 01010 twice: code %0d held, then %0d", code_before, trim));
    code_before = int'(trim);
    pattern = 5'b11100;
    cycles(2 * Refresh);
    report(int'(trim) == code_before - 1, $sformatf("votes 11100 twice: code %0d to %0d", code_before, trim));

    // DEAD BAND
    // Decisions that alternate at every refresh hold the code. A decision
    // against the last one holds it too, and the next agreeing one moves it.
    code_before = int'(trim);
    held = 1'b1;
    for (int n = 0; n < 8; n++) begin
      pattern = n % 2 == 0 ? 5'b11111 : 5'b00000;
      cycles(Refresh);
      if (int'(trim) != code_before) held = 1'b0;
    end
    report(held && ready, $sformatf("decisions alternating over 8 refreshes: code %0d held", trim));
    pattern = 5'b11111;
    cycles(Refresh);
    held = int'(trim) == code_before;
    cycles(Refresh);
    report(held && int'(trim) == code_before - 1,
           $sformatf("down against the last up: code %0d held, then %0d at the second down",
                     code_before, trim));
    code_before = int'(trim);
    steps = 0;
    for (int n = 0; n < 6; n++) begin
      cycles(Refresh);
      if (int'(trim) == code_before - 1 && n % 2 == 1) steps++;
      if (int'(trim) != code_before && n % 2 == 0) steps = -100;
      code_before = int'(trim);
    end
    report(steps == 3, "a steady decision moves the code at every second refresh");
    voting = 1'b0;
    forced = 1'b0;

    // CLAMPS
    // d0 out of the trim range: the search ends at the end of the range, and
    // dcc_limit rises at the second refresh and falls at the first step back.
    unlock();
    gain = 0.3;
    d0 = 38.0;
    search(edges);
    code_before = int'(trim);
    held = !limit;
    cycles(Refresh - 4);
    held &= !limit;
    cycles(8);
    held &= !limit;
    cycles(Refresh);
    report(code_before == 63 && held && limit && trim == 6'd63,
           $sformatf("d0 38 %%: code %0d, limit low through the first refresh and high after the second (%b)",
                     code_before, limit));
    cycles(3 * Refresh);
    report(limit && trim == 6'd63, "limit held at 63 over three more refreshes");
    d0 = 40.85;
    cycles(2 * Refresh);
    report(!limit && trim == 6'd62, $sformatf("duty above 50 %% at 63: code %0d, limit %b", trim, limit));
    unlock();
    d0 = 62.0;
    search(edges);
    code_before = int'(trim);
    cycles(2 * Refresh + 4);
    report(code_before == 0 && limit && trim == 6'd0,
           $sformatf("d0 62 %%: code %0d, limit %b after two refreshes", trim, limit));
    unlock();
    d0 = 50.0;
    search(edges);
    report(!limit, "a new search clears the limit flag");

    // LOSS OF LOCK
    // Mid-search and in track the code holds while the duty moves, and the
    // next lock searches again from 32.
    unlock();
    d0 = 45.5;
    set_lock(1'b1);
    cycles(2 * Settle + 2);
    code_before = int'(trim);
    set_lock(1'b0);
    d0 = 54.0;
    held = 1'b1;
    repeat (2 * Refresh) begin
      @(posedge clk);
      #0.1;
      if (int'(trim) != code_before || ready) held = 1'b0;
    end
    report(held && code_before == 40,
           $sformatf("lock lost in the third trial: code %0d held, ready low", code_before));
    search(edges);
    report(trials[0] == 32 && int'(trim) == sar_code() && edges == Search,
           $sformatf("relock: new search from 32 to %0d, expected %0d", trim, sar_code()));
    code_before = int'(trim);
    cycles(Refresh);
    held = ready;
    set_lock(1'b0);
    held &= !ready;
    d0 = 47.0;
    repeat (2 * Refresh) begin
      @(posedge clk);
      #0.1;
      if (int'(trim) != code_before || ready) held = 1'b0;
    end
    report(held, $sformatf("lock lost in track: ready falls with lock, code %0d held over two refreshes",
                           code_before));
    search(edges);
    report(int'(trim) == sar_code() && ready_edges == Ready,
           $sformatf("relock: code %0d, expected %0d, ready %0d edges after lock", trim, sar_code(),
                     ready_edges));

    // MANUAL TRIM
    code_before = int'(trim);
    @(negedge clk);
    manual_code = 6'd9;
    manual = 1'b1;
    @(posedge clk);
    #0.1;
    report(trim == 6'd9 && ready, $sformatf("manual code 9 at the pin on the next edge, from %0d, ready %b",
                                            code_before, ready));
    d0 = 58.0;
    held = 1'b1;
    repeat (2 * Refresh) begin
      @(posedge clk);
      #0.1;
      if (trim != 6'd9 || !ready) held = 1'b0;
    end
    report(held && u_dut.state_q == u_dut.Idle && int'(u_dut.code_q) == code_before,
           "manual code held over two refreshes with ready, search stopped with its code");
    set_lock(1'b0);
    held = !ready && trim == 6'd9;
    set_lock(1'b1);
    report(held && ready && trim == 6'd9, "in manual trim ready falls and rises with lock");
    @(negedge clk);
    manual = 1'b0;
    edges = 0;
    trials.delete();
    while (u_dut.state_q != u_dut.Track && edges < 200) begin
      @(posedge clk);
      #0.1;
      edges++;
      if (edges == 1) held = !ready;
    end
    cycles(1);
    ready_edges = edges + 1;
    while (!ready && ready_edges < 200) begin
      @(posedge clk);
      #0.1;
      ready_edges++;
    end
    report(edges == Search && int'(trim) == sar_code() && held && ready_edges == Ready,
           $sformatf("manual off in lock: ready falls, new search to %0d, expected %0d, ready again at edge %0d",
                     trim, sar_code(), ready_edges));
    report(ready_apart == 0 && ready_searching == 0,
           $sformatf("over the run: %0d edges with ready and not lock, %0d with ready in a search",
                     ready_apart, ready_searching));

    // RESET MID-TRACK
    #1.3 rst_n = 1'b0;
    #0.1;
    report(trim == 6'd17 && !limit && !ready && u_dut.state_q == u_dut.Idle,
           "asynchronous reset to 17, ready low");

    $display("RESULT failures=%0d", failures);
    if (failures != 0) $fatal(1, "FAIL dcc_trim_tb failures=%0d", failures);
    $display("PASS dcc_trim_tb failures=0");
    $finish;
  end

endmodule
