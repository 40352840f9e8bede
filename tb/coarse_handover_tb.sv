`timescale 1ns/1ps
module coarse_handover_tb;

  localparam int Shift = 59392; // 14.5 units
  localparam int Ceiling = 32 << 12;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              enable = 1'b0;
  logic              load = 1'b1;
  logic              slew = 1'b1;
  logic signed [4:0] code = 5'sd1;
  logic [17:0]       preset = 18'(16 << 12);
  logic [5:0]        coarse = 6'd32;
  logic              down;
  logic              up;
  logic signed [18:0] shift;
  logic              boost;
  logic              settling;
  logic [17:0]       word;
  logic [17:0]       integ;
  logic              acquire;
  int                failures = 0;

  // The handover and the filter as the top wires them, in track.
  coarse_handover u_dut (
    .clk_i   (clk),
    .rst_ni  (rst_n),
    .enable_i(enable),
    .integ_i (integ),
    .coarse_i(coarse),
    .code_i  (code),
    .down_o  (down),
    .up_o    (up),
    .shift_o (shift),
    .boost_o (boost),
    .settling_o(settling)
  );

  logic [3:0] ones;

  assign ones = 4'((int'(code) + 7) / 2);

  loop_filter u_filter (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .load_i     (load),
    .hold_i     (1'b0),
    .track_i    (1'b1),
    .fast_i     (boost),
    .slew_i     (slew),
    .boost_pos_i(1'b0),
    .boost_neg_i(1'b0),
    .settle_i   (settling),
    .ones_i     (ones),
    .preset_i   (preset),
    .down_i     (down),
    .up_i       (up),
    .base_o     (),
    .p_term_o   (),
    .word_o     (word),
    .integ_o    (integ),
    .acquire_o  (acquire)
  );

  always_ff @(posedge clk) begin : coarse_register
    if (down) coarse <= coarse - 1'b1;
    else if (up) coarse <= coarse + 1'b1;
  end

  always #4 clk = ~clk;

  task automatic report(input bit ok, input string text);
    if (ok) begin
      $display("PASS coarse_handover %s", text);
    end else begin
      $display("FAIL coarse_handover %s", text);
      failures++;
    end
  endtask

  function automatic int clamp(input int value);
    if (value < 0) return 0;
    if (value > Ceiling) return Ceiling;
    return value;
  endfunction

  // Load the integrator, then run in track from the next edge.
  task automatic start_at(input int value, input int code_value, input int coarse_value);
    @(negedge clk);
    enable = 1'b0;
    load   = 1'b1;
    preset = 18'(value);
    code   = 5'(code_value);
    coarse = 6'(coarse_value);
    @(negedge clk);
    load   = 1'b0;
    enable = 1'b1;
  endtask

  // One edge: returns what the integrator, word and coarse did across it.
  int before_integ;
  int before_word;
  int before_coarse;

  task automatic edge_step();
    before_integ  = integ;
    before_word   = word;
    before_coarse = coarse;
    @(posedge clk);
    #0.1;
  endtask

  int held;
  int first_coarse;
  int step_at;

  // A first step from start_units, 70 quiet edges, then the integrator
  // loaded at second_units (the handover stays enabled through the load).
  task automatic reverse(input int start_units, input int start_code, input int second_units,
                         input bit steps, input string text);
    int moved;
    bit settled;
    start_at(start_units << 12, start_code, 32);
    edge_step();
    first_coarse = coarse;
    settled = !settling;
    for (int n = 0; n < 70; n++) begin
      @(negedge clk) code = (n % 2) ? -1 : 1;
      edge_step();
    end
    settled = !settled && !settling;
    @(negedge clk);
    load   = 1'b1;
    preset = 18'(second_units << 12);
    @(negedge clk);
    load   = 1'b0;
    code   = 5'sd1;
    #0.1;
    moved = int'(down) - int'(up);
    report(first_coarse != 32 && (moved != 0) == steps && settled,
           $sformatf("%s (coarse %0d, down %b, up %b, settling set by the step and cleared by the re-arm %b)",
                     text, first_coarse, down, up, settled));
  endtask

  initial begin
    #20 rst_n = 1'b1;

    // THRESHOLDS
    // Integer part 5 and 27 stay, 4 and 28 step, with the integrator moved by
    // exactly the shift plus this cycle's track step.
    start_at((5 << 12) + 100, 1, 32);
    edge_step();
    report(coarse == 32 && integ == before_integ + u_filter.KiTrack, "integer part 5: no step");
    start_at((4 << 12) + 4095, 1, 32);
    #0.1;
    report(down && !up && shift == Shift && word == clamp((4 << 12) + 4095 + Shift + u_filter.KpTrack),
           $sformatf("integer part 4: down, word %0d includes the shift", word));
    edge_step();
    report(coarse == 31 && integ == (4 << 12) + 4095 + Shift + u_filter.KiTrack,
           $sformatf("integer part 4: coarse 32 to %0d and integrator %0d at the same edge", coarse,
                     integ));
    start_at((27 << 12) + 4095, -1, 32);
    edge_step();
    report(coarse == 32 && integ == before_integ - u_filter.KiTrack, "integer part 27: no step");
    start_at(28 << 12, -1, 32);
    edge_step();
    report(coarse == 33 && integ == (28 << 12) - Shift - u_filter.KiTrack,
           $sformatf("integer part 28: coarse 32 to %0d, integrator %0d", coarse, integ));
    start_at(32 << 12, 9, 40);
    edge_step();
    report(coarse == 41 && integ == (32 << 12) - Shift + 9 * 16,
           $sformatf("full scale at code +9: coarse 41, integrator %0d", integ));

    // ENDS OF THE COARSE RANGE
    start_at(2 << 12, -1, 0);
    edge_step();
    report(coarse == 0 && !down && integ == before_integ - u_filter.KiTrack, "coarse 0 never steps down");
    start_at(30 << 12, 1, 63);
    edge_step();
    report(coarse == 63 && !up && integ == before_integ + u_filter.KiTrack, "coarse 63 never steps up");

    // DISARMED OUTSIDE TRACK
    @(negedge clk);
    enable = 1'b0;
    load   = 1'b1;
    preset = 18'(3 << 12);
    coarse = 6'd32;
    @(negedge clk);
    load = 1'b0;
    repeat (4) edge_step();
    report(coarse == 32 && !boost, "no step with the handover disarmed");

    // ACQUIRE GAINS AFTER A STEP
    // The step edge uses the track gains, the next 16 edges the acquire gains
    // for code +1, then track again.
    start_at(4 << 12, 1, 32);
    edge_step();
    held = 0;
    for (int n = 0; n < 20; n++) begin
      edge_step();
      if (int'(integ) - before_integ == u_filter.KiAcquire) held++;
      else if (int'(integ) - before_integ != u_filter.KiTrack) held = -100;
    end
    report(held == 16, $sformatf("acquire gains for %0d cycles after the step (16)", held));

    // RE-ARM AFTER A STEP
    // After a step the integrator is reloaded below the low threshold at once.
    // The next step must wait for 64 quiet codes counted from the edge after
    // the step, so it comes at the 65th edge, and a code of +3 restarts the count.
    start_at(4 << 12, 1, 32);
    edge_step();
    first_coarse = coarse;
    @(negedge clk);
    load   = 1'b1;
    preset = 18'(3 << 12);
    step_at = -1;
    for (int n = 1; n <= 200 && step_at < 0; n++) begin
      edge_step();
      if (n == 1) load = 1'b0;
      if (coarse != first_coarse) step_at = n;
      @(negedge clk) code = (n % 2) ? -1 : 1;
    end
    report(first_coarse == 31 && step_at == 65 && coarse == 30,
           $sformatf("second step %0d edges after the first (65), coarse %0d to %0d", step_at,
                     first_coarse, coarse));
    start_at(28 << 12, -1, 32);
    edge_step();
    first_coarse = coarse;
    @(negedge clk);
    load   = 1'b1;
    preset = 18'(29 << 12);
    step_at = -1;
    for (int n = 1; n <= 300 && step_at < 0; n++) begin
      edge_step();
      if (n == 1) load = 1'b0;
      if (coarse != first_coarse) step_at = n;
      @(negedge clk) code = (n == 29) ? 3 : ((n % 2) ? -1 : 1);
    end
    report(first_coarse == 33 && step_at == 30 + 65 && coarse == 34,
           $sformatf("code +3 at edge 30 restarts the count: second step at edge %0d (95)", step_at));
    start_at(28 << 12, -1, 32);
    edge_step();
    @(negedge clk);
    load   = 1'b1;
    preset = 18'(2 << 12);
    step_at = -1;
    for (int n = 1; n <= 100 && step_at < 0; n++) begin
      edge_step();
      if (n == 1) load = 1'b0;
      if (coarse != 33) step_at = n;
      @(negedge clk) code = (n % 2) ? -1 : 1;
    end
    report(step_at == 65 && coarse == 32,
           $sformatf("up then down: second step at edge %0d (65), coarse %0d", step_at, coarse));
    start_at(4 << 12, 1, 32);
    #0.1;
    report(down, "disarming the handover for one edge clears the wait and the last direction");

    // REVERSE THRESHOLDS
    // After a step up, integer parts 4 and 3 hold and 2 steps down; after a
    // step down, 28 and 29 hold and 30 steps up. The same direction keeps 4
    // and 28. Each integrator is loaded after the re-arm, with quiet codes.
    reverse(28, -1, 4, 1'b0, "after a step up, integer part 4 holds");
    reverse(28, -1, 3, 1'b0, "after a step up, integer part 3 holds");
    reverse(28, -1, 2, 1'b1, "after a step up, integer part 2 steps down");
    reverse(28, -1, 28, 1'b1, "after a step up, integer part 28 steps up again");
    reverse(4, 1, 28, 1'b0, "after a step down, integer part 28 holds");
    reverse(4, 1, 29, 1'b0, "after a step down, integer part 29 holds");
    reverse(4, 1, 30, 1'b1, "after a step down, integer part 30 steps up");
    reverse(4, 1, 4, 1'b1, "after a step down, integer part 4 steps down again");

    // SLEW RULE
    // In track, abs(code) >= 5 takes the acquire gains for that cycle only.
    start_at(16 << 12, 3, 32);
    edge_step();
    report(int'(integ) - before_integ == 3 * u_filter.KiTrack,
           $sformatf("code +3 in track: step %0d LSB (%0d)", int'(integ) - before_integ,
                     3 * u_filter.KiTrack));
    start_at(16 << 12, 5, 32);
    #0.1;
    report(acquire && word == (16 << 12) + 5 * 1152, $sformatf("code +5: P term %0d LSB (5760)",
                                                                word - (16 << 12)));
    edge_step();
    report(int'(integ) - before_integ == 5 * 16, $sformatf("code +5: step %0d LSB (80)",
                                                     int'(integ) - before_integ));
    start_at(16 << 12, -5, 32);
    edge_step();
    report(int'(integ) - before_integ == -5 * 16, $sformatf("code -5: step %0d LSB (-80)",
                                                      int'(integ) - before_integ));
    start_at(16 << 12, -7, 32);
    edge_step();
    report(int'(integ) - before_integ == -7 * 16, $sformatf("code -7: step %0d LSB (-112)",
                                                      int'(integ) - before_integ));
    @(negedge clk) code = -3;
    edge_step();
    report(int'(integ) - before_integ == -3 * u_filter.KiTrack,
           $sformatf("code -3 after -7: step %0d LSB (%0d)", int'(integ) - before_integ,
                     -3 * u_filter.KiTrack));
    slew = 1'b0;
    start_at(16 << 12, 9, 32);
    edge_step();
    report(int'(integ) - before_integ == 9 * u_filter.KiTrack,
           $sformatf("slew rule off, code +9: step %0d LSB (%0d)", int'(integ) - before_integ,
                     9 * u_filter.KiTrack));

    $display("RESULT failures=%0d", failures);
    if (failures != 0) $fatal(1, "FAIL coarse_handover_tb failures=%0d", failures);
    $display("PASS coarse_handover_tb failures=0");
    $finish;
  end

endmodule
