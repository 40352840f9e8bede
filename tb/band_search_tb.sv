`timescale 1ns/1fs
module band_search_tb;

  localparam real Period   = 8.0;
  localparam real StepMhz  = 10.08;  // coarse step at tt
  localparam int  Units    = 11469;  // CountUnits
  localparam int  Centre   = 16 << 12;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        div_clk = 1'b0;
  logic        div_stop = 1'b0;
  logic        start = 1'b0;
  logic [11:0] div_count;
  logic        busy;
  logic        done;
  logic        fail;
  logic [5:0]  coarse;
  logic [17:0] preset;
  logic [11:0] count;
  int          failures = 0;
  real         base_mhz;             // DCO at coarse 0, fine 16

  div_counter u_counter (
    .div_clk_i(div_clk),
    .ref_clk_i(clk),
    .rst_ni   (rst_n),
    .count_o  (div_count)
  );

  band_search u_dut (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .start_i    (start),
    .div_count_i(div_count),
    .busy_o     (busy),
    .done_o     (done),
    .fail_o     (fail),
    .coarse_o   (coarse),
    .preset_o   (preset),
    .count_o    (count)
  );

  always #(Period / 2) clk = ~clk;

  // BEHAVIOURAL DCO AND DIVIDER
  // div_clk = DCO / 32, with the DCO linear in the coarse code.
  function automatic real dco_mhz(input int code);
    return base_mhz + StepMhz * code;
  endfunction

  initial begin
    forever begin
      if (div_stop) begin
        #1;
      end else begin
        #(16.0e3 / dco_mhz(coarse)) div_clk = ~div_clk;
      end
    end
  end

  task automatic report(input bit ok, input string text);
    if (ok) begin
      $display("PASS band_search %s", text);
    end else begin
      $display("FAIL band_search %s", text);
      failures++;
    end
  endtask

  function automatic int clamp_preset(input int value);
    if (value < (4 << 12)) return 4 << 12;
    if (value > (28 << 12)) return 28 << 12;
    return value;
  endfunction

  // One search from a start pulse a random fraction of a div_clk period in.
  int neighbour_seen;
  int trial_count;                   // bit 0 trial's count, read when the neighbour starts
  int cycles;

  task automatic search(input real offset, output int kept, output int took);
    @(negedge clk);
    #($urandom_range(0, 7999) * 0.001);
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    took = 1;
    neighbour_seen = -1;
    trial_count    = -1;
    while (!done && took < 20000) begin
      @(negedge clk);
      took++;
      if (u_dut.step_q == 3'd7 && neighbour_seen < 0) begin
        neighbour_seen = coarse;
        trial_count    = count;
      end
    end
    kept = coarse;
  endtask

  // CHECK ONE DCO OFFSET
  // The kept code must be the one nearest 4.0 GHz, give or take a code where
  // two lie within one count of equal distance, and the preset must be the
  // kept code's count error times CountUnits from 16 units.
  task automatic check_offset(input real lock_code);
    int  kept;
    int  took;
    int  nearest;
    real error_mhz;
    real ideal_count;
    int  low_preset;
    int  high_preset;
    base_mhz = 4000.0 - StepMhz * lock_code;
    search(0.0, kept, took);
    nearest   = int'($floor(lock_code + 0.5));
    error_mhz = dco_mhz(kept) - 4000.0;
    ideal_count = 2048.0 * dco_mhz(kept) / 4000.0;
    low_preset  = clamp_preset(Centre + (2048 - int'($ceil(ideal_count))) * Units);
    high_preset = clamp_preset(Centre + (2048 - int'($floor(ideal_count))) * Units);
    report((kept == nearest || ($abs(error_mhz) < StepMhz / 2 + 2.0)) &&
           preset >= low_preset && preset <= high_preset && !fail &&
           took == (neighbour_seen < 0 ? 7362 : 9442),
           $sformatf("lock at coarse %0.1f: kept %0d (%+0.2f MHz), preset %0.3f units in %0.3f..%0.3f, %0d cycles",
                     lock_code, kept, error_mhz, preset / 4096.0, low_preset / 4096.0,
                     high_preset / 4096.0, took));
  endtask

  int kept;
  int took;
  int seed = 7;

  initial begin
    void'($urandom(seed));
    base_mhz = 4000.0 - StepMhz * 36.3;
    #20 rst_n = 1'b1;
    #100;

    // NOT STARTED
    report(!busy && coarse == 6'd32 && preset == 18'(Centre), "idle at coarse 32, preset 16 units");

    // SWEEP ACROSS ONE COARSE STEP IN TENTHS
    for (int tenth = 0; tenth <= 10; tenth++) begin
      check_offset(36.0 + tenth * 0.1);
    end
    check_offset(16.4);
    check_offset(51.7);
    check_offset(0.3);
    check_offset(62.8);

    // NEIGHBOUR BY SIGN
    // The neighbour follows the bit 0 trial's own count. Locking at 36.75
    // makes trial 37 fast, so 36 below it is counted and 37 is kept. Locking
    // at 37.3 makes it slow, so 38 above it is counted and 37 is kept. The
    // preset then comes from the trial's count, not from the neighbour's.
    base_mhz = 4000.0 - StepMhz * 36.75;
    search(0.0, kept, took);
    report(neighbour_seen == 36 && kept == 37 && took == 9442 &&
           preset == clamp_preset(Centre + (2048 - trial_count) * Units),
           $sformatf("trial 37 fast: neighbour %0d counted, kept %0d, preset from count %0d",
                     neighbour_seen, kept, trial_count));
    base_mhz = 4000.0 - StepMhz * 37.3;
    search(0.0, kept, took);
    report(neighbour_seen == 38 && kept == 37 && took == 9442 &&
           preset == clamp_preset(Centre + (2048 - trial_count) * Units),
           $sformatf("trial 37 slow: neighbour %0d counted, kept %0d, preset from count %0d",
                     neighbour_seen, kept, trial_count));

    // Here the neighbour lies nearer 4.0 GHz and is kept, with the preset from
    // its own count, the last one read.
    base_mhz = 4000.0 - StepMhz * 36.3;
    search(0.0, kept, took);
    report(neighbour_seen == 36 && kept == 36 && trial_count > 2048 + 2 &&
           preset == clamp_preset(Centre + (2048 - int'(count)) * Units) && preset > 18'(Centre),
           $sformatf("trial 37 fast by %0d counts: neighbour 36 kept, count %0d, preset %0.3f units",
                     trial_count - 2048, count, preset / 4096.0));
    base_mhz = 4000.0 - StepMhz * 37.7;
    search(0.0, kept, took);
    report(neighbour_seen == 38 && kept == 38 && trial_count < 2048 - 2 &&
           preset == clamp_preset(Centre + (2048 - int'(count)) * Units) && preset < 18'(Centre),
           $sformatf("trial 37 slow by %0d counts: neighbour 38 kept, count %0d, preset %0.3f units",
                     2048 - trial_count, count, preset / 4096.0));

    // TIE
    // Trial 37 at exactly 4.0 GHz counts 2048, so no neighbour is counted and
    // the search ends one settle wait and one 2048-cycle window early.
    base_mhz = 4000.0 - StepMhz * 37.0;
    search(0.0, kept, took);
    report(neighbour_seen < 0 && kept == 37 && count == 12'd2048 && preset == 18'(Centre) &&
           took == 9442 - 32 - 2048,
           $sformatf("trial 37 exact: no neighbour (%0d), kept %0d, count %0d, %0d cycles (7362)",
                     neighbour_seen, kept, count, took));

    // OUT OF REACH
    // Top code 4 MHz slow is within the preset clamp, 40 MHz slow is not.
    base_mhz = 4000.0 - 4.0 - StepMhz * 63;
    search(0.0, kept, took);
    report(kept == 63 && !fail && preset > 18'(Centre),
           $sformatf("code 63 at -4 MHz: kept %0d, fail %b, preset %0.3f", kept, fail, preset / 4096.0));
    base_mhz = 4000.0 - 40.0 - StepMhz * 63;
    search(0.0, kept, took);
    report(kept == 63 && fail && preset == 18'(Centre),
           $sformatf("code 63 at -40 MHz: kept %0d, fail %b", kept, fail));
    base_mhz = 4000.0 + 40.0;
    search(0.0, kept, took);
    report(kept == 0 && fail, $sformatf("code 0 at +40 MHz: kept %0d, fail %b", kept, fail));

    // STOPPED DIVIDER
    div_stop = 1'b1;
    search(0.0, kept, took);
    report(kept == 63 && fail, $sformatf("div_clk stopped: kept %0d, fail %b", kept, fail));
    div_stop = 1'b0;

    // RESTART DURING A SEARCH
    base_mhz = 4000.0 - StepMhz * 20.0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (3000) @(negedge clk);
    search(0.0, kept, took);
    report(kept == 20 && took == 9442, $sformatf("a second start restarts: kept %0d in %0d cycles",
                                                 kept, took));

    $display("RESULT failures=%0d", failures);
    if (failures != 0) $fatal(1, "FAIL band_search_tb failures=%0d", failures);
    $display("PASS band_search_tb failures=0");
    $finish;
  end

endmodule
