`timescale 1ns/1ps
module thermometer_tb;

  logic [5:0]  count;
  logic [31:0] fine;
  int          failures = 0;

  thermometer u_dut (
    .count_i(count),
    .fine_o (fine)
  );

  task automatic check(input int units);
    logic [31:0] expected;
    expected = 32'((33'd1 << units) - 33'd1);
    count = 6'(units);
    #1;
    if (fine === expected) begin
      $display("PASS thermometer count=%0d fine=%h", units, fine);
    end else begin
      $display("FAIL thermometer count=%0d fine=%h expected %h", units, fine, expected);
      failures++;
    end
  endtask

  initial begin
    check(0);
    check(1);
    check(31);
    check(32);

    // remaining counts, quietly
    for (int units = 2; units <= 30; units++) begin
      count = 6'(units);
      #1;
      if (fine !== 32'((33'd1 << units) - 33'd1)) begin
        $display("FAIL thermometer count=%0d fine=%h", units, fine);
        failures++;
      end
    end

    if (failures != 0) begin
      $fatal(1, "FAIL thermometer_tb failures=%0d", failures);
    end
    $display("PASS thermometer_tb failures=0");
    $finish;
  end

endmodule
