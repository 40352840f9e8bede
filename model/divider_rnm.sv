// Real-number model of the /32 divider chain: div_clk edges from the integrated DCO phase.
`timescale 1ps/1fs
module divider_rnm (
  input  real  freq_hz,
  input  logic div_rst,
  input  logic halt,      // no DCO edges reach the chain
  output logic div_clk,
  output real  edge_ps    // exact time of the last rising edge
);

`include "rnm_params.svh"

  localparam real Ratio    = 32.0;
  localparam real TargetHz = 4.0e9;

  real first_edge_ps = 0.0; // first edge against the next reference edge, restart bench
  real start_phase_ps = 0.0; // added once, at the first release after configure
  real phase;                // DCO cycles since the last edge or release
  real mark_ps;
  real rate_hz;
  real target;               // DCO cycles to the next edge
  bit  running;

  task automatic configure(input int corner, input int start_index, input real extra_ps);
    first_edge_ps = rnm_first_edge_ps(corner, start_index);
    start_phase_ps = extra_ps;
  endtask

  task automatic set_first_edge(input real ps);
    first_edge_ps = ps;
  endtask

  initial begin
    div_clk = 1'b0;
    edge_ps = 0.0;
    phase = 0.0;
    mark_ps = 0.0;
    rate_hz = 0.0;
    target = Ratio;
    running = 1'b0;
  end

  // PHASE
  task automatic advance();
    if (running && !halt) phase += rate_hz * ($realtime - mark_ps) * 1.0e-12;
    mark_ps = $realtime;
  endtask

  always @(freq_hz or halt) begin
    advance();
    rate_hz = freq_hz;
    disable edge_timer;
  end

  // RESTART
  // The chain is held while div_rst is high. After the release the first edge
  // comes where the restart bench put it at 4.0 GHz, scaled by the DCO's own
  // period, so a slow DCO also makes the first edge late.
  always @(div_rst) begin
    advance();
    if (div_rst !== 1'b0) begin
      running = 1'b0;
      div_clk = 1'b0;
    end else begin
      running = 1'b1;
      phase = 0.0;
      target = Ratio + (first_edge_ps + start_phase_ps) * 1.0e-12 * TargetHz;
      start_phase_ps = 0.0;
    end
    disable edge_timer;
  end

  // EDGES
  always begin : edge_timer
    real wait_ps;
    if (running && !halt && rate_hz > 0.0) begin
      wait_ps = (target - phase) / rate_hz * 1.0e12;
      if (wait_ps < 0.0) wait_ps = 0.0;
      #(wait_ps);
      phase = 0.0;
      mark_ps = $realtime;
      target = Ratio;
      edge_ps = $realtime;
      div_clk = 1'b1;
      div_clk <= #(Ratio / 2.0 / rate_hz * 1.0e12) 1'b0;
    end else begin
      @(freq_hz or div_rst or halt);
    end
  end

endmodule
