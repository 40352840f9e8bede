`timescale 1ns/1ps
module regs_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [2:0]  addr = 3'd0;
  logic [7:0]  wdata = 8'h00;
  logic        we = 1'b0;
  logic [7:0]  rdata;
  logic        lock = 1'b1;
  logic        ready = 1'b0;
  logic        track = 1'b1;
  logic        cal_fail = 1'b0;
  logic        loss = 1'b0;
  logic [3:0]  state = 4'd5;
  logic [5:0]  coarse = 6'd37;
  logic [17:0] integ = 18'h1_2345;
  logic [5:0]  dcc_pin = 6'd41;
  logic        dcc_limit = 1'b0;
  logic        manual;
  logic        restart;
  logic        hold;
  logic        handover_off;
  logic        slew_off;
  logic [5:0]  coarse_override;
  logic [7:0]  fine_override;
  logic [1:0]  gain_select;
  logic        dcc_manual;
  logic [5:0]  dcc_trim;
  int          failures = 0;

  // Reset values away from the defaults, so a lost parameter shows.
  regs #(
    .ControlReset(8'h01),
    .CoarseReset (6'd45),
    .FineReset   (8'h52),
    .GainReset   (2'd2),
    .DccTrimReset(6'd17)
  ) u_dut (
    .clk_i            (clk),
    .rst_ni           (rst_n),
    .addr_i           (addr),
    .wdata_i          (wdata),
    .we_i             (we),
    .rdata_o          (rdata),
    .lock_i           (lock),
    .ready_i          (ready),
    .track_i          (track),
    .cal_fail_i       (cal_fail),
    .loss_i           (loss),
    .state_i          (state),
    .coarse_i         (coarse),
    .integ_i          (integ),
    .dcc_trim_i       (dcc_pin),
    .dcc_limit_i      (dcc_limit),
    .manual_o         (manual),
    .restart_o        (restart),
    .hold_o           (hold),
    .handover_off_o   (handover_off),
    .slew_off_o       (slew_off),
    .coarse_override_o(coarse_override),
    .fine_override_o  (fine_override),
    .gain_select_o    (gain_select),
    .dcc_manual_o     (dcc_manual),
    .dcc_trim_o       (dcc_trim)
  );

  always #4 clk = ~clk;

  task automatic report(input bit ok, input string text);
    if (ok) begin
      $display("PASS regs %s", text);
    end else begin
      $display("FAIL regs %s", text);
      failures++;
    end
  endtask

  task automatic write(input int address, input int value);
    @(negedge clk);
    addr  = 3'(address);
    wdata = 8'(value);
    we    = 1'b1;
    @(negedge clk);
    we    = 1'b0;
  endtask

  // Every address read through the port, 0.1 ns apart.
  logic [7:0] value [8];

  task automatic read_all();
    for (int address = 0; address < 8; address++) begin
      addr = 3'(address);
      #0.1;
      value[address] = rdata;
    end
  endtask

  int restart_cycles;

  initial begin
    #20 rst_n = 1'b1;
    @(negedge clk);

    // RESET VALUES
    read_all();
    report(value[0] == 8'h01 && manual && !hold && !handover_off && !slew_off,
           $sformatf("control resets to %h, manual mode", value[0]));
    read_all();
    report(value[1] == 8'd45 && coarse_override == 6'd45, "coarse override resets to 45");
    read_all();
    report(value[2] == 8'h52 && fine_override == 8'h52, "fine override resets to 0x52");
    read_all();
    report(value[3] == 8'd2 && gain_select == 2'd2, "gain select resets to 2");
    read_all();
    report(value[7] == 8'd41 && dcc_trim == 6'd17 && !dcc_manual,
           $sformatf("DCC trim %h: manual code resets to 17, automatic, pin code 41 read back", value[7]));

    // READ-ONLY REGISTERS
    read_all();
    report(value[4] == 8'b1000_1101, $sformatf("status %b: lock, track, state 5", value[4]));
    ready = 1'b1;
    read_all();
    report(value[4] == 8'b1100_1101, $sformatf("status %b: ready in bit 6, next to lock", value[4]));
    ready    = 1'b0;
    cal_fail = 1'b1;
    lock     = 1'b0;
    state    = 4'd6;
    read_all();
    report(value[4] == 8'b0010_1110, $sformatf("status %b: track, cal_fail, state 6", value[4]));
    read_all();
    report(value[5] == 8'd37, "coarse read-back");
    read_all();
    report(value[6] == 8'h48, $sformatf("fine read-back %h is the integrator in 6.2", value[6]));
    write(4, 8'hFF);
    write(5, 8'hFF);
    write(6, 8'hFF);
    read_all();
    report(value[4] == 8'b0010_1110 && value[5] == 8'd37 && value[6] == 8'h48,
           "writes to read-only registers are ignored");

    // LOSS FLAG
    // Set by a loss, held after it, cleared only by a write of 1 to bit 4.
    @(negedge clk) loss = 1'b1;
    @(negedge clk) loss = 1'b0;
    repeat (3) @(negedge clk);
    read_all();
    report(value[4] == 8'b0011_1110, $sformatf("status %b: loss flag held after a one-cycle loss", value[4]));
    write(4, 8'hEF);
    read_all();
    report(value[4][4], "a write of 0 to bit 4 keeps the loss flag");
    write(4, 8'h10);
    read_all();
    report(value[4] == 8'b0010_1110, $sformatf("status %b: a write of 1 to bit 4 clears the flag", value[4]));
    fork
      write(4, 8'h10);
      begin
        @(negedge clk) loss = 1'b1;
        @(negedge clk) loss = 1'b0;
      end
    join
    read_all();
    report(value[4][4], "a loss at the clearing edge sets the flag");
    write(4, 8'h10);
    read_all();
    report(!value[4][4], "flag clear again");

    // WRITE AND READ BACK
    write(0, 8'h1C);
    read_all();
    report(value[0] == 8'h1C && !manual && hold && handover_off && slew_off,
           "control bits 2 to 4 set, manual cleared");
    write(0, 8'hE0);
    read_all();
    report(value[0] == 8'h00, "reserved control bits read zero");
    write(1, 8'hFF);
    read_all();
    report(value[1] == 8'd63 && coarse_override == 6'd63, "coarse override takes six bits");
    write(2, 8'h81);
    read_all();
    report(value[2] == 8'h80, "fine override clamps at 32 units");
    write(2, 8'h23);
    report(fine_override == 8'h23, "fine override 0x23");
    write(3, 8'h03);
    report(gain_select == 2'd3, "gain select 3");
    write(7, 8'hC5);
    read_all();
    report(dcc_trim == 6'h05 && dcc_manual && value[7] == 8'h69,
           $sformatf("DCC trim %h: manual code 5 and manual trim set, bit 7 not written", value[7]));
    dcc_limit = 1'b1;
    dcc_pin   = 6'd5;
    read_all();
    report(value[7] == 8'hC5, $sformatf("DCC trim %h: limit flag and pin code read back", value[7]));

    // RESTART STROBE
    restart_cycles = 0;
    fork
      write(0, 8'h03);
      repeat (6) begin
        @(posedge clk);
        #0.1;
        if (restart) restart_cycles++;
      end
    join
    read_all();
    report(restart_cycles == 1 && manual && value[0] == 8'h01,
           $sformatf("restart high for %0d cycle and reads back zero", restart_cycles));

    // A write on another address leaves every other register alone.
    write(3, 8'h01);
    read_all();
    report(value[1] == 8'd63 && value[2] == 8'h23 && value[7] == 8'hC5 && dcc_trim == 6'h05 &&
           value[0] == 8'h01,
           "writes touch their own register only");

    $display("RESULT failures=%0d", failures);
    if (failures != 0) $fatal(1, "FAIL regs_tb failures=%0d", failures);
    $display("PASS regs_tb failures=0");
    $finish;
  end

endmodule
