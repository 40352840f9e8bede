`timescale 1ns/1ps
module sigma_delta_tb;

  localparam int FracBits = 12;
  localparam int Cycles   = 4096;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [17:0] word = '0;
  logic [5:0]  count;
  int          failures = 0;
  int          first_run[64];
  int          differ;
  int          low;
  int          high;

  sigma_delta u_dut (
    .clk_i   (clk),
    .rst_ni  (rst_n),
    .enable_i(enable),
    .base_i  ($signed({3'b000, word})),
    .p_term_i(21'sd0),
    .count_o (count)
  );

  always #4 clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      $display("PASS sigma_delta %s", what);
    end else begin
      $display("FAIL sigma_delta %s", what);
      failures++;
    end
  endtask

  // PHASE ERROR OVER 4096 CYCLES
  // The summed count less the summed word is the DCO's phase error in LSBs.
  // Rounding keeps the phase within one unit either way of the word's own, so
  // its spread stays under two units, and a word away from the clamps keeps
  // the count within one below and two above its integer part.
  task automatic average(input logic [17:0] value, input int phases_min = 1);
    longint error;
    longint lowest;
    longint highest;
    int     low;
    int     high;
    int     phases;
    bit     seen[0:32767];
    @(negedge clk);
    word   = value;
    error   = 0;
    lowest  = 0;
    highest = 0;
    low    = 63;
    high   = 0;
    phases = 0;
    for (int n = 0; n < 32768; n++) seen[n] = 1'b0;
    for (int n = 0; n < Cycles; n++) begin
      #1;
      error += 4096 * longint'(count) - longint'(value);
      if (error > highest) highest = error;
      if (error < lowest) lowest = error;
      if (error > -16384 && error < 16384 && !seen[error + 16384]) begin
        seen[error + 16384] = 1'b1;
        phases++;
      end
      if (count < low) low = count;
      if (count > high) high = count;
      @(negedge clk);
    end
    check(highest - lowest < 8192 && low >= int'(value >> FracBits) - 1 && high <= int'(value >> FracBits) + 2
          && phases >= phases_min,
          $sformatf("input %0d LSB: phase error spread %0d LSB, %0d phase values, count %0d to %0d",
                    value, highest - lowest, phases, low, high));
  endtask

  initial begin
    #10 rst_n = 1'b1;

    // DISABLED: INTEGER PART ONLY
    @(negedge clk);
    word = 18'(5 << FracBits) + 18'd4095;
    repeat (3) @(negedge clk);
    check(count == 6'd5, $sformatf("disabled gives %0d, expected 5", count));

    // SEEDED SEQUENCE
    // Each enable starts the LFSR from its seed, so the count repeats.
    word = 18'(16 << FracBits) + 18'd1234;
    enable = 1'b1;
    for (int n = 0; n < 64; n++) begin
      #1 first_run[n] = count;
      @(negedge clk);
    end
    enable = 1'b0;
    repeat (2) @(negedge clk);
    enable = 1'b1;
    differ = 0;
    for (int n = 0; n < 64; n++) begin
      #1 if (count != first_run[n]) differ++;
      @(negedge clk);
    end
    check(differ == 0, $sformatf("count after a new enable differs at %0d of 64 edges", differ));
    enable = 1'b0;
    @(negedge clk);
    enable = 1'b1;

    // A half-unit word leaves two phase values without the dither.
    average(18'(8 << FracBits) + 18'd2048, 4);
    average(18'(1 << FracBits) + 18'd1);
    average(18'(16 << FracBits) + 18'd1234, 16);
    average(18'(30 << FracBits) + 18'd4095);
    average(18'(7 << FracBits) + 18'd3);
    average(18'(12 << FracBits) + 18'd192, 16);

    // CLAMPS
    low  = 63;
    high = 0;
    word = 18'(32 << FracBits);
    repeat (256) begin
      @(negedge clk);
      #1 if (count > high) high = count;
    end
    word = 18'd0;
    repeat (256) begin
      @(negedge clk);
      #1 if (count < low) low = count;
    end
    check(high == 32 && low == 0, $sformatf("count %0d at the top and %0d at the floor", high, low));

    if (failures != 0) begin
      $fatal(1, "FAIL sigma_delta_tb failures=%0d", failures);
    end
    $display("PASS sigma_delta_tb failures=0");
    $finish;
  end

endmodule
