// Real-number model of the vernier TDC: thresholds from the tdc bench at the corner.
`timescale 1ps/1fs
module tdc_rnm (
  input  logic       ref_clk,
  input  logic       div_clk,
  input  real        div_edge_ps, // exact time of the div_clk rising edge
  output logic [7:0] tdc_q
);

`include "rnm_params.svh"

  // Every threshold lies within 40 ps of the lock point, so the start line's
  // level is known 200 ps after the stop edge. q is valid 1.5 ns after the
  // stop edge, the output timing of the TDC's own note, not a bench figure.
  localparam real LookAheadPs = 200.0;
  localparam real ClockToQPs  = 1500.0;
  localparam int  History     = 4;

  real threshold_ps [0:7];
  real edge_time [0:History-1]; // last ref_clk edges, newest first
  bit  edge_level [0:History-1];

  task automatic configure(input int corner);
    for (int i = 0; i < 8; i++) threshold_ps[i] = rnm_threshold_ps(corner, i);
  endtask

  initial begin
    tdc_q = 8'h00;
    for (int k = 0; k < History; k++) begin
      edge_time[k] = -1.0e12;
      edge_level[k] = 1'b0;
    end
  end

  // REFERENCE HISTORY
  always @(ref_clk) begin
    for (int k = History - 1; k > 0; k--) begin
      edge_time[k] = edge_time[k-1];
      edge_level[k] = edge_level[k-1];
    end
    edge_time[0] = $realtime;
    edge_level[0] = (ref_clk === 1'b1);
  end

  function automatic bit ref_level_at(input real time_ps);
    for (int k = 0; k < History; k++)
      if (edge_time[k] <= time_ps) return edge_level[k];
    return 1'b0;
  endfunction

  // COMPARISON
  // Flop i reads the start line's level at its tap when the stop edge arrives,
  // so q_i is ref_clk's level at e = theta_i before the div_clk edge. This
  // gives q_i = 1 for e > theta_i near lock, and the uneven saturation of the
  // real lines (all ones for div_clk up to half a period late, all zeros when
  // early).
  always @(posedge div_clk) begin : compare
    real stop_ps;
    logic [7:0] q;
    stop_ps = div_edge_ps;
    #(LookAheadPs);
    for (int i = 0; i < 8; i++) q[i] = ref_level_at(stop_ps - threshold_ps[i]);
    tdc_q <= #(ClockToQPs - LookAheadPs) q;
  end

endmodule
