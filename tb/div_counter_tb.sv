`timescale 1ns/1fs
module div_counter_tb;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        div_stop = 1'b0;
  logic [11:0] count;
  real         div_period = 8.0;
  int          div_edges = 0;
  int          failures = 0;

  div_counter u_dut (
    .div_clk_i(div_clk),
    .ref_clk_i(ref_clk),
    .rst_ni   (rst_n),
    .count_o  (count)
  );

  always #4 ref_clk = ~ref_clk;

  initial begin
    #1.3;
    forever begin
      if (div_stop) begin
        #1;
      end else begin
        #(div_period / 2) div_clk = ~div_clk;
        if (div_clk && rst_n) div_edges++;
      end
    end
  end

  task automatic report(input bit ok, input string text);
    if (ok) begin
      $display("PASS div_counter %s", text);
    end else begin
      $display("FAIL div_counter %s", text);
      failures++;
    end
  endtask

  // CROSSING AT ONE FREQUENCY
  // Over 3000 reference cycles the synchronised count must trail the true
  // edge count by no more than the edges of the two-flop latency, never step
  // back and never move by more than the edges one reference period can hold.
  task automatic crossing(input real period);
    int  start_count;
    int  start_edges;
    int  previous;
    int  step;
    int  worst_step;
    int  backward;
    int  lag;
    int  worst_lag;
    int  max_step;
    div_period = period;
    repeat (10) @(posedge ref_clk);
    #0.1;
    start_count = count;
    start_edges = div_edges;
    previous    = count;
    worst_step  = 0;
    backward    = 0;
    worst_lag   = 0;
    max_step    = int'($ceil(8.0 / period)) + 1;
    for (int n = 0; n < 3000; n++) begin
      @(posedge ref_clk);
      #0.1;
      step = (int'(count) - previous + 4096) % 4096;
      if (step > 2048) backward++;
      else if (step > worst_step) worst_step = step;
      lag = (div_edges - int'(count) + 4096) % 4096;
      if (lag > worst_lag) worst_lag = lag;
      previous = count;
    end
    report(backward == 0 && worst_step <= max_step && worst_lag <= int'($ceil(16.0 / period)) + 1,
           $sformatf("div_clk %0.3f ns: largest step %0d (limit %0d), largest lag %0d edges, %0d backward",
                     period, worst_step, max_step, worst_lag, backward));
  endtask

  int held;

  initial begin
    #10 rst_n = 1'b1;

    crossing(8.0);
    crossing(7.937);   // 4.032 GHz
    crossing(8.191);   // 3.906 GHz
    crossing(3.1);     // well above the DCO range
    crossing(29.0);

    // STOPPED DIV_CLK
    div_stop = 1'b1;
    repeat (4) @(posedge ref_clk);
    held = count;
    repeat (100) @(posedge ref_clk);
    report(count == held, $sformatf("div_clk stopped: count held at %0d", held));

    // RESET
    #1.1 rst_n = 1'b0;
    #0.1;
    report(count == 12'd0, "asynchronous reset clears the count");

    $display("RESULT failures=%0d", failures);
    if (failures != 0) $fatal(1, "FAIL div_counter_tb failures=%0d", failures);
    $display("PASS div_counter_tb failures=0");
    $finish;
  end

endmodule
