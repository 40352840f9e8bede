`timescale 1ns/1ps
module lock_detect_tb;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              enable = 1'b0;
  logic signed [4:0] code = 5'sd1;
  logic              div_clk = 1'b0;
  logic              div_stop = 1'b0;
  real               div_period = 8.0;
  real               div_pause = 0.0;  // one-off delay of the next div_clk edge, ns
  logic [11:0]       div_count;
  logic              track;
  logic              lock;
  logic              loss;
  logic              boost_run;
  int                failures = 0;

  div_counter u_counter (
    .div_clk_i(div_clk),
    .ref_clk_i(clk),
    .rst_ni   (rst_n),
    .count_o  (div_count)
  );

  lock_detect #(
    .CountBits(12)
  ) u_dut (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .enable_i   (enable),
    .code_i     (code),
    .div_count_i(div_count),
    .track_o    (track),
    .lock_o     (lock),
    .loss_o     (loss),
    .boost_run_o(boost_run)
  );

  always #4 clk = ~clk;

  initial begin
    #2.9;
    forever begin
      if (div_stop) begin
        #1;
      end else if (div_pause > 0.0) begin
        #(div_pause);
        div_pause = 0.0;
      end else begin
        #(div_period / 2) div_clk = ~div_clk;
      end
    end
  end

  task automatic report(input bit ok, input string text);
    if (ok) begin
      $display("PASS lock_detect %s", text);
    end else begin
      $display("FAIL lock_detect %s", text);
      failures++;
    end
  endtask

  // Codes change just after the falling edge, half a cycle from either edge.
  task automatic cycle(input int value);
    @(negedge clk);
    #0.5 code = 5'(value);
    @(posedge clk);
    #0.1;
  endtask

  // Enable rises with the first code, so cycle n is the n-th enabled edge.
  task automatic relock(output int track_at, output int lock_at);
    @(negedge clk) enable = 1'b0;
    @(posedge clk);
    track_at = -1;
    lock_at  = -1;
    for (int n = 1; n <= 200 && lock_at < 0; n++) begin
      fork
        cycle((n % 2) ? 1 : -1);
        if (n == 1) begin
          @(negedge clk);
          #0.5 enable = 1'b1;
        end
      join
      if (track && track_at < 0) track_at = n;
      if (lock && lock_at < 0) lock_at = n;
    end
  endtask

  // Saturated codes spread evenly over a window, the rest quiet.
  task automatic spread(input int saturated, input int value, output bit lost);
    lost = 1'b0;
    for (int n = 0; n < 64; n++) begin
      cycle((n % 32) < saturated * 2 && (n % 2) == 0 && n < 32 ? value : 1);
      if (loss) lost = 1'b1;
    end
  endtask

  // A quiet code, then a run of one saturated value. loss_at is the code of
  // the run that raised the loss.
  task automatic saturate(input int length, input int value, output int loss_at);
    cycle(1);
    loss_at = -1;
    for (int n = 1; n <= length; n++) begin
      cycle(value);
      if (loss && loss_at < 0) loss_at = n;
    end
  endtask

  // A code of the other sign, then codes of this sign. first is the code of
  // the run that raises boost_run_o, read before the edge that takes it, and
  // dropped tells that a code of the other sign clears it at once.
  task automatic one_sided_run(input int value, input int other, output int first,
                               output bit dropped);
    cycle(other);
    first = -1;
    for (int n = 1; n <= 40; n++) begin
      @(negedge clk);
      #0.5 code = 5'(value);
      #1;
      if (boost_run && first < 0) first = n;
      @(posedge clk);
      #0.1;
    end
    @(negedge clk);
    #0.5 code = 5'(other);
    #1 dropped = !boost_run;
    @(posedge clk);
    #0.1;
  endtask

  int  track_at;
  int  lock_at;
  bit  lost;
  int  loss_at;
  int  first;
  bit  dropped;

  initial begin
    #20 rst_n = 1'b1;

    // TRACK AND LOCK
    relock(track_at, lock_at);
    report(track_at == 32 && lock_at == 96,
           $sformatf("track at cycle %0d, lock at %0d (32 and 96)", track_at, lock_at));

    // SATURATION WITHOUT A SLIP
    // div_clk stays at 125 MHz, so no window slips. Short bursts, runs up to
    // 255 and up to 223 saturated codes in one slip window keep lock; the 256th
    // in a row or the 224th in a window loses it. The first window ends 256
    // edges after the track flag, 192 edges after lock.
    spread(16, 9, lost);
    report(!lost && lock, "16 codes of +9 in 32 cycles keep lock");
    spread(16, -7, lost);
    report(!lost && lock, "16 codes of -7 in 32 cycles keep lock");
    saturate(120, 9, loss_at);
    report(loss_at < 0 && lock, "120 codes of +9 in a row keep lock");
    relock(track_at, lock_at);
    saturate(191, -7, loss_at);
    report(loss_at < 0 && lock, "191 codes of -7 to the end of a window keep lock");
    lost = 1'b0;
    for (int n = 0; n < 4 * 256; n++) begin
      cycle((n % 256) >= 106 ? 9 : 1);
      if (loss) lost = 1'b1;
    end
    report(!lost && lock, "150 saturated codes in each of four windows keep lock");
    relock(track_at, lock_at);
    saturate(400, -7, loss_at);
    report(loss_at == 256 && !lock, $sformatf("-7 in a row across two windows: loss at code %0d (256)", loss_at));
    relock(track_at, lock_at);
    saturate(191, 9, loss_at);
    saturate(120, 9, loss_at);
    saturate(120, 9, loss_at);
    report(loss_at == 104 && !lock,
           $sformatf("two runs of +9 in one window: loss at code %0d of the second, the window's 224th (104)", loss_at));
    relock(track_at, lock_at);
    lost = 1'b0;
    loss_at = -1;
    for (int n = 1; n <= 400 && loss_at < 0; n++) begin
      cycle((n % 2) ? 9 : -7);
      if (loss) loss_at = n;
    end
    report(loss_at == 2, $sformatf("+9 and -7 alternating: wrap loss at code %0d (2)", loss_at));

    // PHASE WRAP
    // Saturated at one end and then at the other is a slip, each way. A pass
    // through the centre codes is none.
    relock(track_at, lock_at);
    loss_at = -1;
    for (int n = 1; n <= 40 && loss_at < 0; n++) begin
      cycle(n <= 20 ? 9 : (n <= 22 ? 1 : -7));
      if (loss) loss_at = n;
    end
    report(loss_at < 0 && lock, "+9, a quiet code and -7 keep lock");
    for (int n = 1; n <= 20 && loss_at < 0; n++) begin
      cycle(n <= 10 ? -7 : 9);
      if (loss) loss_at = n;
    end
    report(loss_at == 11 && !lock, $sformatf("-7 then +9: wrap loss at code %0d (11)", loss_at));

    // Codes of 7 and -5 are large but not saturated.
    relock(track_at, lock_at);
    lost = 1'b0;
    for (int n = 0; n < 300; n++) begin
      cycle((n % 2) ? 7 : -5);
      if (loss) lost = 1'b1;
    end
    report(!lost && track, "300 codes of +7 and -5 are not counted as saturated");

    // SLIP WINDOW
    // A one-off pause of whole div_clk periods keeps the phase of every later
    // edge, so the window that holds it counts exactly that many fewer.
    relock(track_at, lock_at);
    lost = 1'b0;
    for (int n = 0; n < 100; n++) cycle((n % 2) ? 1 : -1);
    div_pause = 8.0;
    for (int n = 0; n < 800; n++) begin
      cycle((n % 2) ? 1 : -1);
      if (loss) lost = 1'b1;
    end
    report(!lost && lock, "a one-period slip (255 counts in a window) keeps lock");
    lost = 1'b0;
    div_pause = 16.0;
    loss_at = -1;
    for (int n = 1; n <= 600 && loss_at < 0; n++) begin
      cycle((n % 2) ? 1 : -1);
      if (loss) loss_at = n;
    end
    report(loss_at > 0 && loss_at <= 256 && !lock,
           $sformatf("a two-period slip (254 counts): loss after %0d cycles (at most 256)", loss_at));
    relock(track_at, lock_at);
    div_period = 8.0 / 1.012;
    loss_at = -1;
    for (int n = 1; n <= 600 && loss_at < 0; n++) begin
      cycle((n % 2) ? 1 : -1);
      if (loss) loss_at = n;
    end
    report(loss_at > 0 && loss_at <= 512 && !lock,
           $sformatf("div_clk 1.2%% fast (259 counts a window): loss after %0d cycles (at most 512)",
                     loss_at));
    div_period = 8.0;

    // First window of a track phase, timed from the edge that enters track.
    relock(track_at, lock_at);
    div_pause = 16.0;
    loss_at = -1;
    for (int n = 1; n <= 600 && loss_at < 0; n++) begin
      cycle((n % 2) ? 1 : -1);
      if (loss) loss_at = n;
    end
    report(loss_at == 256 - (lock_at - track_at),
           $sformatf("first window ends 256 edges into track: loss %0d edges after lock (%0d)", loss_at,
                     256 - (lock_at - track_at)));

    // NO LOSS IN ACQUIRE
    @(negedge clk) enable = 1'b0;
    @(negedge clk) enable = 1'b1;
    lost = 1'b0;
    for (int n = 0; n < 300; n++) begin
      cycle(9);
      if (loss) lost = 1'b1;
    end
    report(!lost && !track, "300 saturated codes in acquire raise no loss");

    // DIV_CLK STOPPED IN TRACK
    relock(track_at, lock_at);
    div_stop = 1'b1;
    loss_at = -1;
    for (int n = 1; n <= 100 && loss_at < 0; n++) begin
      cycle((n % 2) ? 1 : -1);
      if (loss) loss_at = n;
    end
    report(loss_at > 0 && loss_at <= 34 && !lock,
           $sformatf("div_clk stopped in track: loss after %0d cycles (at most 34)", loss_at));

    // DIV_CLK STOPPED IN ACQUIRE
    // The frozen code of +1 must not reach track.
    relock(track_at, lock_at);
    @(negedge clk) enable = 1'b0;
    @(negedge clk) enable = 1'b1;
    track_at = -1;
    for (int n = 1; n <= 300; n++) begin
      cycle(1);
      if (track && track_at < 0) track_at = n;
    end
    report(track_at < 0, "frozen +1 with div_clk stopped never reaches track");
    div_stop = 1'b0;

    // ACTIVITY TOLERANCE
    // A div_clk 10% fast passes the activity check, reaches lock and is lost at
    // the end of the first slip window. 20% fast fails the activity check.
    div_period = 8.0 / 1.10;
    relock(track_at, lock_at);
    loss_at = -1;
    for (int n = 1; n <= 400 && loss_at < 0; n++) begin
      cycle((n % 2) ? 1 : -1);
      if (loss) loss_at = n;
    end
    report(lock_at == 96 && loss_at == 192,
           $sformatf("div_clk 10%% fast: lock at %0d (96), slip loss %0d edges later (192)", lock_at,
                     loss_at));
    div_period = 8.0 / 1.20;
    relock(track_at, lock_at);
    report(lock_at < 0, "div_clk 20% fast never reaches lock");
    @(negedge clk) enable = 1'b0;
    @(negedge clk) enable = 1'b1;
    track_at = -1;
    for (int n = 1; n <= 300; n++) begin
      cycle((n % 2) ? 1 : -1);
      if (track && track_at < 0) track_at = n;
    end
    report(track_at < 0, "div_clk 20% fast never reaches track");
    div_period = 8.0;

    // BOOST RUN
    // The sign alone counts, so +1 and +3 or -1 and -7 make one run.
    relock(track_at, lock_at);
    one_sided_run(1, -1, first, dropped);
    report(first == 32 && dropped, $sformatf("codes of +1: boost run at the %0d-th (32), cleared by -1 %b",
                                             first, dropped));
    one_sided_run(-7, 3, first, dropped);
    report(first == 32 && dropped, $sformatf("codes of -7: boost run at the %0d-th (32), cleared by +3 %b",
                                             first, dropped));

    // DISABLE CLEARS
    @(negedge clk) enable = 1'b0;
    @(posedge clk);
    #0.1;
    report(!track && !lock && !loss, "disable clears track, lock and loss");

    $display("RESULT failures=%0d", failures);
    if (failures != 0) $fatal(1, "FAIL lock_detect_tb failures=%0d", failures);
    $display("PASS lock_detect_tb failures=0");
    $finish;
  end

endmodule
