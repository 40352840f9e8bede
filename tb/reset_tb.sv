`timescale 1ps/1fs
module reset_tb;

  localparam real RefPeriodPs   = 8000.0;
  localparam int  ResetCycles   = 20;
  localparam int  ReleaseCycles = 3000; // through the bias wait into the band search
  localparam int  Outputs       = 14;

  logic              ref_clk = 1'b0;
  logic              rst_n;
  logic [2:0]        reg_addr = '0;
  logic [7:0]        reg_wdata = '0;
  logic              reg_we = 1'b0;
  logic [7:0]        reg_rdata;
  logic [7:0]        tdc_q;
  logic              div_clk;
  logic [5:0]        coarse;
  logic [31:0]       fine;
  logic              div_rst;
  logic              bias_settle;
  logic              lock;
  logic              ready;
  logic [5:0]        dcc_trim;
  logic signed [4:0] dbg_code;
  logic [17:0]       dbg_integ;
  logic              dbg_track;
  logic [3:0]        dbg_state;
  logic              dbg_cal_fail;
  logic              dbg_loop_enable;
  real               dco_hz;
  real               div_edge_ps;

  bomrell_ctrl u_dut (
    .ref_clk        (ref_clk),
    .rst_n          (rst_n),
    .div_clk        (div_clk),
    .tdc_q          (tdc_q),
    .duty_hi        (1'bx),    // the corrector's detector is not settled before the first lock
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_we         (reg_we),
    .reg_rdata      (reg_rdata),
    .coarse         (coarse),
    .fine           (fine),
    .div_rst        (div_rst),
    .bias_settle    (bias_settle),
    .lock           (lock),
    .ready          (ready),
    .dcc_trim       (dcc_trim),
    .dbg_code       (dbg_code),
    .dbg_integ      (dbg_integ),
    .dbg_track      (dbg_track),
    .dbg_state      (dbg_state),
    .dbg_cal_fail   (dbg_cal_fail),
    .dbg_loop_enable(dbg_loop_enable)
  );

  dco_rnm u_dco (
    .coarse (coarse),
    .fine   (fine),
    .freq_hz(dco_hz)
  );

  divider_rnm u_divider (
    .freq_hz(dco_hz),
    .div_rst(div_rst),
    .halt   (1'b0),
    .div_clk(div_clk),
    .edge_ps(div_edge_ps)
  );

  tdc_rnm u_tdc (
    .ref_clk    (ref_clk),
    .div_clk    (div_clk),
    .div_edge_ps(div_edge_ps),
    .tdc_q      (tdc_q)
  );

  always #(RefPeriodPs / 2.0) ref_clk = ~ref_clk;

  // UNKNOWN OUTPUTS
  // An output counts once, however many edges it is seen unknown at.
  bit    seen [Outputs];
  string names [Outputs] = '{"reg_rdata", "coarse", "fine", "div_rst", "lock", "dcc_trim",
                             "dbg_code", "dbg_integ", "dbg_track", "dbg_state", "dbg_cal_fail",
                             "dbg_loop_enable", "ready", "bias_settle"};
  int    checked = 0;

  task automatic check_outputs(input string phase);
    bit unknown [Outputs];
    unknown[0] = $isunknown(reg_rdata);
    unknown[1] = $isunknown(coarse);
    unknown[2] = $isunknown(fine);
    unknown[3] = $isunknown(div_rst);
    unknown[4] = $isunknown(lock);
    unknown[5] = $isunknown(dcc_trim);
    unknown[6] = $isunknown(dbg_code);
    unknown[7] = $isunknown(dbg_integ);
    unknown[8] = $isunknown(dbg_track);
    unknown[9] = $isunknown(dbg_state);
    unknown[10] = $isunknown(dbg_cal_fail);
    unknown[11] = $isunknown(dbg_loop_enable);
    unknown[12] = $isunknown(ready);
    unknown[13] = $isunknown(bias_settle);
    for (int k = 0; k < Outputs; k++) begin
      if (unknown[k] && !seen[k]) begin
        seen[k] = 1'b1;
        $display("FAIL reset_tb: %s unknown %s at %0.1f ns", names[k], phase, $realtime / 1000.0);
      end
    end
    checked++;
  endtask

  initial begin
    int count;
    u_dco.configure(0);
    u_divider.configure(0, 0, 0.0);
    u_tdc.configure(0);

    // IN RESET
    // rst_n falls 1 ps into the run, so that every flop with an asynchronous
    // reset sees the edge. The div_clk domain gets no clock in reset.
    #1 rst_n = 1'b0;
    #1;
    check_outputs("in reset");
    repeat (2 * ResetCycles) begin
      @(ref_clk);
      #1;
      check_outputs("in reset");
    end

    // AFTER THE RELEASE
    @(negedge ref_clk);
    #1000;
    rst_n = 1'b1;
    repeat (2 * ReleaseCycles) begin
      @(ref_clk);
      #1;
      check_outputs("after release");
    end

    count = 0;
    for (int k = 0; k < Outputs; k++) count += int'(seen[k]);
    $display("%s reset_tb: %0d outputs checked at %0d clock edges, %0d unknown, state %0d",
             count == 0 ? "PASS" : "FAIL", Outputs, checked, count, dbg_state);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
