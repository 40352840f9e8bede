// Integrated clock gate: a latch open while the clock is low, and an AND.
module clock_gate (
  input  logic clk_i,
  input  logic enable_i, // sampled while clk_i is low
  output logic clk_o
);

`ifdef SYNTHESIS
`ifdef SG13G2
  sg13g2_lgcp_1 u_cell (
    .CLK (clk_i),
    .GATE(enable_i),
    .GCLK(clk_o)
  );
`else
  // Without the kit's cell the clock passes ungated. Every gated register
  // keeps its own hold logic, so the function is the same.
  assign clk_o = clk_i;
`endif
`else
  logic enable_q;

  always_latch begin : enable_latch
    if (!clk_i) enable_q = enable_i;
  end

  assign clk_o = clk_i && enable_q;
`endif

endmodule
