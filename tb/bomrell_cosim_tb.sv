`timescale 1ps/1ps
module bomrell_cosim_tb;

  localparam int Period = 8000;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  tdc_q = 8'hFF;
  logic [31:0] dfine;
  logic [31:0] dstatus;
  logic [7:0]  dstate;
  int          failures = 0;

  bomrell_cosim u_dut (
    .din    ({div_clk, rst_n, ref_clk, tdc_q}),
    .dfine  (dfine),
    .dstatus(dstatus),
    .dstate (dstate)
  );

  // Edges as in the smoke deck: ref_clk rises at 4 ns + k * 8 ns, div_clk at 1 ns + k * 8 ns.
  initial begin
    #(Period / 2);
    forever begin
      ref_clk = 1'b1;
      #(Period / 2) ref_clk = 1'b0;
      #(Period / 2);
    end
  end

  initial begin
    #1000;
    forever begin
      div_clk = 1'b1;
      #(Period / 2) div_clk = 1'b0;
      #(Period / 2);
    end
  end

  function automatic int ones(input logic [31:0] bits);
    ones = 0;
    for (int i = 0; i < 32; i++) ones += int'(bits[i]);
  endfunction

  task automatic report(input bit ok, input string text);
    if (ok) begin
      $display("PASS bomrell_cosim %s", text);
    end else begin
      $display("FAIL bomrell_cosim %s", text);
      failures++;
    end
  endtask

  // LOOP ENABLE EDGE
  realtime enable_time = 0;
  always @(posedge dstate[6]) if (enable_time == 0) enable_time = $realtime;

  int integ;
  int expected;

  initial begin
    #50000 rst_n = 1'b1;

    #(1000000 - 50000);
    report(dstate == 8'h11 && dstatus[30] === 1'b1,
           $sformatf("bias wait at 1 us, settle switch closed: dstate %h, div_rst %b", dstate,
                     dstatus[30]));

    // REFERENCE VALUES
    // The deck must read the same integrator and fine count at 4, 5 and 6 us.
    // The loop enable is at the 265th rising edge after rst_n rises (2164 ns)
    // and the integrator takes 144 LSB a cycle from the next edge (2172 ns).
    for (int t = 4; t <= 6; t++) begin
      #(t * 1000000 - $realtime);
      integ    = int'(dstatus[17:0]);
      expected = 65536 + 144 * ((t * 1000000 - 2172000) / Period + 1);
      if (expected > 131072) expected = 131072;
      $display("REFERENCE t=%0dus integ=%0d fine_count=%0d coarse=%0d dstate=%h", t, integ,
               ones(dfine), dstatus[23:18], dstate);
      report(integ == expected, $sformatf("integrator at %0d us %0d, expected %0d", t, integ,
                                          expected));
    end
    report(enable_time == 2164000, $sformatf("loop enable at %0t", enable_time));
    report(dstate == 8'h44, $sformatf("acquire at 6 us, dstate %h", dstate));

    $display("RESULT failures=%0d", failures);
    if (failures != 0) $fatal(1, "FAIL bomrell_cosim_tb failures=%0d", failures);
    $display("PASS bomrell_cosim_tb failures=0");
    $finish;
  end

endmodule
