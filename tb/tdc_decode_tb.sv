`timescale 1ns/1ps
module tdc_decode_tb;

  logic        [7:0] tdc_q;
  logic signed [4:0] code;
  logic        [3:0] ones;
  int                failures = 0;

  tdc_decode u_dut (
    .tdc_q_i(tdc_q),
    .ones_o (ones),
    .code_o (code)
  );

  task automatic check(input logic [7:0] pattern, input int expected, input string label);
    tdc_q = pattern;
    #1;
    if (code === 5'(expected) && ones === 4'((expected + 7) / 2)) begin
      $display("PASS tdc_decode %s q=%b code=%0d ones=%0d", label, pattern, code, ones);
    end else begin
      $display("FAIL tdc_decode %s q=%b code=%0d ones=%0d expected %0d", label, pattern, code,
               ones, expected);
      failures++;
    end
  endtask

  initial begin
    // THERMOMETER CODES
    for (int n = 0; n <= 8; n++) begin
      check(8'((9'd1 << n) - 9'd1), 2 * n - 7, $sformatf("n=%0d", n));
    end

    // BUBBLES
    check(8'b0000_0101, -3, "bubble n=2");
    check(8'b0001_1011, 1, "bubble n=4");
    check(8'b1111_1101, 7, "bubble n=7");

    if (failures != 0) begin
      $fatal(1, "FAIL tdc_decode_tb failures=%0d", failures);
    end
    $display("PASS tdc_decode_tb failures=0");
    $finish;
  end

endmodule
