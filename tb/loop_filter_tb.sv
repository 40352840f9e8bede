`timescale 1ns/1ps
module loop_filter_tb;

  localparam int FracBits = 12;
  localparam int Ceiling  = 32 << FracBits;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              load = 1'b1;
  logic              track = 1'b0;
  logic signed [4:0] code = '0;
  logic [17:0]       preset = 18'(16 << FracBits);
  logic [17:0]       word;
  logic [17:0]       integ;
  int                failures = 0;

  logic              fast = 1'b0;
  logic              slew = 1'b0;
  logic              boost = 1'b0;
  logic              settle = 1'b0;
  logic signed [18:0] shift = '0;
  logic              acquire;
  logic              hold = 1'b0;
  logic [3:0]        ones;
  logic [8:0][17:0]  words;

  assign ones = 4'((int'(code) + 7) / 2);
  logic [2:0] ones_low;
  logic [2:0] ones_high;

  assign ones_low  = ones > 4 ? 3'd4 : 3'(ones);
  assign ones_high = 3'(ones - 4'(ones_low));

  loop_filter u_dut (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .load_i     (load),
    .hold_i     (hold),
    .track_i    (track),
    .fast_i     (fast),
    .slew_i     (slew),
    .boost_pos_i(boost),
    .boost_neg_i(boost),
    .settle_i   (settle),
    .low_i      (ones_low),
    .high_i     (ones_high),
    .preset_i   (preset),
    .down_i     (1'b0),
    .up_i       (1'b0),
    .sums_o     (),
    .words_o    (words),
    .word_o     (word),
    .integ_o    (integ),
    .acquire_o  (acquire)
  );

  always #4 clk = ~clk;

  task automatic report(input bit ok, input string text);
    if (ok) begin
      $display("PASS loop_filter %s", text);
    end else begin
      $display("FAIL loop_filter %s", text);
      failures++;
    end
  endtask

  // Inputs change on the falling edge and are sampled before the next one.
  task automatic preset_to(input int value);
    @(negedge clk);
    preset = 18'(value);
    load   = 1'b1;
    @(negedge clk);
    load   = 1'b0;
  endtask

  // INTEGRATOR SLOPE
  // Every cycle must add exactly Ki*code LSBs, and the sum must sit exactly
  // Kp*code LSBs from the integrator.
  task automatic slope(input bit setting, input int held, input int cycles);
    int ki;
    int kp;
    int start;
    int previous;
    int step_errors;
    int p_errors;
    string name;
    name = "acquire";
    if (setting) name = "track";
    ki = setting ? u_dut.KiTrack : u_dut.KiAcquire;
    if (boost && (settle || (held >= -1 && held <= 1))) begin
      ki = ki << u_dut.BoostShift;
      name = {name, " boosted"};
    end else if (boost) begin
      name = {name, " boost armed, not settling"};
    end
    kp = setting ? u_dut.KpTrack : u_dut.KpAcquire;
    preset_to(16 << FracBits);
    track = setting;
    code  = 5'(held);
    start = integ;
    previous = integ;
    step_errors = 0;
    p_errors = 0;
    for (int n = 0; n < cycles; n++) begin
      #1;
      if (int'(word) != previous + kp * held) p_errors++;
      @(negedge clk);
      if (int'(integ) - previous != ki * held) step_errors++;
      previous = integ;
    end
    report(step_errors == 0 && int'(integ) - start == cycles * ki * held,
           $sformatf("R1 slope %s code=%0d: %0d LSB in %0d cycles, expected %0d",
                     name, held, int'(integ) - start, cycles,
                     cycles * ki * held));
    report(p_errors == 0,
           $sformatf("P term %s code=%0d: %0d LSB each cycle", name, held, kp * held));
  endtask

  initial begin
    #10 rst_n = 1'b1;

    // SLOPES, BOTH SETTINGS
    slope(1'b0, 1, 256);
    slope(1'b0, -3, 256);
    slope(1'b1, 1, 512);
    slope(1'b1, -3, 512);
    slope(1'b0, 9, 64);
    slope(1'b0, -7, 64);

    // RUN BOOST
    // Eight times the integrator step at abs(code) <= 1, and at any code while
    // a step settles, in either setting, the P term unchanged. Larger codes
    // outside the settling keep their step.
    boost = 1'b1;
    slope(1'b1, 1, 512);
    slope(1'b1, -1, 512);
    slope(1'b1, -3, 512);
    slope(1'b0, 9, 64);
    settle = 1'b1;
    slope(1'b1, -3, 512);
    slope(1'b0, 9, 32);
    slope(1'b0, -7, 32);
    settle = 1'b0;
    boost = 1'b0;

    // SIGN
    preset_to(16 << FracBits);
    code = 5'sd1;
    #1 report(word > 18'(16 << FracBits), "sign: code +1 raises the sum");
    @(negedge clk);
    report(integ > 18'(16 << FracBits), "sign: code +1 raises the integrator");
    preset_to(16 << FracBits);
    code = -5'sd1;
    #1 report(word < 18'(16 << FracBits), "sign: code -1 lowers the sum");
    @(negedge clk);
    report(integ < 18'(16 << FracBits), "sign: code -1 lowers the integrator");

    // EVERY CANDIDATE
    // Each of the nine words must be the sum for its own code, with the slew
    // rule judged on that code, whatever code is picked.
    begin
      int errors;
      int expected;
      int cand;
      preset_to(16 << FracBits);
      track = 1'b1;
      slew  = 1'b1;
      code  = 5'sd1;
      errors = 0;
      #1;
      for (int k = 0; k < 9; k++) begin
        cand = 2 * k - 7;
        expected = (16 << FracBits) + cand * ((cand >= 5 || cand <= -5) ? u_dut.KpAcquire : u_dut.KpTrack);
        if (int'(words[k]) != expected) errors++;
      end
      report(errors == 0 && word == words[4], $sformatf("nine candidate words: %0d wrong", errors));

      // Hold gives code 0 to every candidate, so the sum and the integrator stay.
      hold = 1'b1;
      code = 5'sd7;
      #1;
      errors = 0;
      for (int k = 0; k < 9; k++) if (int'(words[k]) != (16 << FracBits)) errors++;
      @(negedge clk);
      report(errors == 0 && integ == 18'(16 << FracBits),
             $sformatf("hold: %0d candidate words off the integrator, integrator %0d", errors, integ));
      hold  = 1'b0;
      slew  = 1'b0;
    end

    // PRESET WITH FRACTION
    preset_to(18'h0_9A5C);
    code = 5'sd1;
    track = 1'b0;
    @(negedge clk);
    report(integ == 18'h0_9A5C + 16, $sformatf("preset 0x%h then one step: 0x%h", 18'h0_9A5C, integ));

    // CLAMPS
    preset_to(Ceiling - 100);
    code = 5'sd9;
    repeat (4) @(negedge clk);
    report(integ == Ceiling && word == Ceiling,
           $sformatf("ceiling: integrator %0d sum %0d", integ, word));
    preset_to(100);
    code = -5'sd7;
    repeat (4) @(negedge clk);
    report(integ == 0 && word == 0, $sformatf("floor: integrator %0d sum %0d", integ, word));
    preset_to(18'h3_FFFF);
    report(integ == Ceiling, "preset above the ceiling is clamped");

    if (failures != 0) begin
      $fatal(1, "FAIL loop_filter_tb failures=%0d", failures);
    end
    $display("PASS loop_filter_tb failures=0");
    $finish;
  end

endmodule
