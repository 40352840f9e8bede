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

  sigma_delta u_dut (
    .clk_i   (clk),
    .rst_ni  (rst_n),
    .enable_i(enable),
    .word_i  (word),
    .count_o (count)
  );

  always #4 clk = ~clk;

  // AVERAGE OVER 4096 CYCLES
  // The count summed over 4096 cycles is the average in LSBs of the 12-bit fraction.
  task automatic average(input logic [17:0] value);
    longint total;
    int     low;
    int     high;
    @(negedge clk);
    word  = value;
    total = 0;
    low   = 63;
    high  = 0;
    for (int n = 0; n < Cycles; n++) begin
      #1;
      total += count;
      if (count < low) low = count;
      if (count > high) high = count;
      @(negedge clk);
    end
    if ((total - longint'(value) <= 1) && (longint'(value) - total <= 1) && (high - low <= 1)) begin
      $display("PASS sigma_delta input %0d LSB average %0d LSB, count %0d to %0d",
               value, total, low, high);
    end else begin
      $display("FAIL sigma_delta input %0d LSB average %0d LSB, count %0d to %0d",
               value, total, low, high);
      failures++;
    end
  endtask

  initial begin
    #10 rst_n = 1'b1;

    // DISABLED: INTEGER PART ONLY
    @(negedge clk);
    word = 18'(5 << FracBits) + 18'd4095;
    repeat (3) @(negedge clk);
    if (count == 6'd5) begin
      $display("PASS sigma_delta disabled gives the integer part");
    end else begin
      $display("FAIL sigma_delta disabled gives %0d, expected 5", count);
      failures++;
    end

    enable = 1'b1;
    average(18'd0);
    average(18'd1);
    average(18'd2048);
    average(18'(16 << FracBits) + 18'd1234);
    average(18'(31 << FracBits) + 18'd4095);
    average(18'(32 << FracBits));
    average(18'(7 << FracBits) + 18'd3);

    if (failures != 0) begin
      $fatal(1, "FAIL sigma_delta_tb failures=%0d", failures);
    end
    $display("PASS sigma_delta_tb failures=0");
    $finish;
  end

endmodule
