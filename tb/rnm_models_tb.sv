`timescale 1ps/1fs
module rnm_models_tb;

  logic [5:0]  coarse = 6'd0;
  logic [31:0] fine = 32'h0000_FFFF;
  logic        div_rst = 1'b1;
  logic        halt = 1'b0;
  logic        ref_clk = 1'b0;
  logic        div_clk;
  logic [7:0]  tdc_q;
  real         dco_hz;
  real         div_edge_ps;
  real         forced_hz = 0.0;
  bit          forcing = 1'b0;
  real         divider_hz;
  int          failures = 0;
  int          cases = 0;

  dco_rnm u_dco (
    .coarse (coarse),
    .fine   (fine),
    .freq_hz(dco_hz)
  );

  // The divider is driven from a set frequency in its own cases.
  always @(dco_hz or forced_hz or forcing) divider_hz = forcing ? forced_hz : dco_hz;

  divider_rnm u_divider (
    .freq_hz(divider_hz),
    .div_rst(div_rst),
    .halt   (halt),
    .div_clk(div_clk),
    .edge_ps(div_edge_ps)
  );

  // The TDC takes its stop edge from the bench, so its cases set e exactly.
  logic stop_clk = 1'b0;
  real  stop_edge_ps = 0.0;

  tdc_rnm u_tdc (
    .ref_clk    (ref_clk),
    .div_clk    (stop_clk),
    .div_edge_ps(stop_edge_ps),
    .tdc_q      (tdc_q)
  );

  task automatic check(input bit ok, input string name, input string detail);
    cases++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
    if (!ok) failures++;
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // DIVIDER EDGES
  real edges [0:3];
  int  edge_count = 0;

  always @(posedge div_clk) begin
    if (edge_count < 4) edges[edge_count] = div_edge_ps;
    edge_count++;
  end

  task automatic divider_case(input string name, input real hz, input real first_ps);
    real release_ps;
    div_rst = 1'b1;
    forcing = 1'b1;
    forced_hz = hz;
    u_divider.set_first_edge(first_ps);
    #20000;
    edge_count = 0;
    release_ps = $realtime;
    div_rst = 1'b0;
    #(4.5 * 32.0 / hz * 1.0e12);
    check(edge_count == 4 &&
          magnitude(edges[0] - release_ps - (32.0 / hz * 1.0e12 + first_ps * 4.0e9 / hz)) < 0.01 &&
          magnitude(edges[3] - edges[2] - 32.0 / hz * 1.0e12) < 0.01 &&
          magnitude(edges[1] - edges[0] - 32.0 / hz * 1.0e12) < 0.01,
          name, $sformatf("%0d edges, first %0.3f ps after the release, period %0.3f ps",
                          edge_count, edges[0] - release_ps, edges[3] - edges[2]));
    div_rst = 1'b1;
  endtask

  // TDC COMPARISONS
  // One reference edge and one stop edge e later.
  task automatic tdc_case(input string name, input real error_ps, input int ones);
    ref_clk = 1'b0;
    #10000;
    if (error_ps >= 0.0) begin
      ref_clk = 1'b1;
      #(error_ps);
      stop_edge_ps = $realtime;
      stop_clk = 1'b1;
    end else begin
      stop_edge_ps = $realtime;
      stop_clk = 1'b1;
      #(-error_ps);
      ref_clk = 1'b1;
    end
    #2000;
    check($countones(tdc_q) == ones, name, $sformatf("e = %0.2f ps gives %b", error_ps, tdc_q));
    stop_clk = 1'b0;
    #2000;
  endtask

  initial begin
    real f0;
    real f1;
    real f2;
    u_dco.configure(0);
    u_divider.configure(0, 0, 0.0);
    u_tdc.configure(0);
    #10;

    // DCO
    f0 = u_dco.count_hz(6'd20, 16);
    f1 = u_dco.count_hz(6'd20, 17);
    f2 = u_dco.count_hz(6'd21, 16);
    check(f1 > f0 && f2 > f1, "dco_direction",
          $sformatf("coarse 20: fine 16 %0.4f GHz, fine 17 %0.4f GHz; coarse 21 fine 16 %0.4f GHz",
                    f0 / 1e9, f1 / 1e9, f2 / 1e9));
    u_dco.set_weight_error(0, rnm_weight(1) - rnm_weight(0));
    check(u_dco.count_hz(6'd1, 0) == u_dco.count_hz(6'd2, 0), "dco_weight_error",
          "bit 0 made as heavy as bit 1 gives code 1 the frequency of code 2");
    u_dco.set_weight_error(0, 0.0);
    coarse = 6'd20;
    fine = 32'h0000_FFFF;
    #10;
    u_dco.set_offset(2.0e6);
    #10;
    check(magnitude(dco_hz - f0 - 2.0e6) < 1.0, "dco_offset",
          $sformatf("%0.1f Hz above the code", dco_hz - f0));
    u_dco.set_offset(0.0);
    u_dco.set_drift(1.0e12);
    #100000;
    u_dco.set_drift(0.0);
    check(magnitude(dco_hz - f0 - 1.0e5) < 1.0e3, "dco_drift",
          $sformatf("%0.1f kHz after 100 ns at 1 MHz/us", (dco_hz - f0) / 1.0e3));
    u_dco.set_offset(0.0);
    coarse = 6'bxxxxxx;
    #10;
    check(dco_hz == 0.0, "dco_unknown_code", "an unknown code gives no frequency");
    coarse = 6'd20;

    // DIVIDER
    divider_case("divider_4ghz", 4.0e9, 0.0);
    divider_case("divider_2ghz", 2.0e9, 0.0);
    divider_case("divider_first_edge", 4.0e9, 300.0);
    div_rst = 1'b0;
    forced_hz = 4.0e9;
    #50000;
    halt = 1'b1;
    edge_count = 0;
    #50000;
    check(edge_count == 0 && div_clk == 1'b0, "divider_halt",
          $sformatf("%0d edges in 50 ns with halt", edge_count));
    halt = 1'b0;
    div_rst = 1'b1;
    #20000;

    // TDC
    tdc_case("tdc_above_lock", u_tdc.threshold_ps[3] + 0.5, 4);
    tdc_case("tdc_below_lock", u_tdc.threshold_ps[3] - 0.5, 3);
    tdc_case("tdc_above_top", u_tdc.threshold_ps[7] + 0.5, 8);
    tdc_case("tdc_below_bottom", u_tdc.threshold_ps[0] - 0.5, 0);
    tdc_case("tdc_late_2ns", 2000.0, 8);
    tdc_case("tdc_early_2ns", -2000.0, 0);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  function automatic real rnm_weight(input int bit_index);
    return u_dco.bit_weight[bit_index];
  endfunction

endmodule
