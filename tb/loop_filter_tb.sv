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
  logic signed [20:0] base;
  logic signed [20:0] p_term;

  assign ones = 4'((int'(code) + 7) / 2);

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
    .ones_i     (ones),
    .preset_i   (preset),
    .down_i     (1'b0),
    .up_i       (1'b0),
    .base_o     (base),
    .p_term_o   (p_term),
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
    if (boost && held >= -1 && held <= 1) begin
      ki = ki << u_dut.BoostShift;
      name = {name, " boosted"};
    end else if (boost && settle) begin
      ki = ki << u_dut.SettleShift;
      name = {name, " boosted, settling"};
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
    // Twice the integrator step at abs(code) <= 1, and eight times at larger
    // codes while a step settles, in either setting, the P term unchanged.
    // Larger codes outside the settling keep their step.
    boost = 1'b1;
    slope(1'b1, 1, 512);
    slope(1'b1, -1, 512);
    slope(1'b1, -3, 512);
    slope(1'b0, 9, 64);
    settle = 1'b1;
    slope(1'b1, 1, 512);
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

    // EVERY CODE
    // Each of the nine codes must give its own sum on the integrator of the
    // moment, with the slew rule judged on that code.
    begin
      int errors;
      int expected;
      preset_to(16 << FracBits);
      track = 1'b1;
      slew  = 1'b1;
      errors = 0;
      for (int k = 0; k < 9; k++) begin
        @(negedge clk);
        code = 5'(2 * k - 7);
        #1;
        expected = int'(integ) +
                   int'(code) * ((code >= 5 || code <= -5) ? u_dut.KpAcquire : u_dut.KpTrack);
        if (int'(word) != expected || int'(base + p_term) != expected) errors++;
      end
      report(errors == 0, $sformatf("every code's sum: %0d wrong", errors));

      // Hold takes the code as zero, so the sum and the integrator stay.
      preset_to(16 << FracBits);
      hold = 1'b1;
      code = 5'sd7;
      #1;
      errors = int'(word != 18'(16 << FracBits)) + int'(p_term != 0);
      @(negedge clk);
      report(errors == 0 && integ == 18'(16 << FracBits),
             $sformatf("hold: sum %0d, P term %0d, integrator %0d", word, p_term, integ));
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
