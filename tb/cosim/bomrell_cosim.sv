// Cosimulation wrapper of bomrell_ctrl with packed ports for d_cosim.
`timescale 1ps/1ps
module bomrell_cosim #(
  parameter logic [5:0]  CoarsePreset = 6'd32,
  parameter logic [17:0] IntegPreset  = 18'(16 << 12),
  parameter int          DivResetCycles = 4
) (
  input  wire [9:0]  din,    // {rst_n, ref_clk, tdc_q[7:0]}
  output wire [31:0] dfine,  // fine[31:0]
  output wire [31:0] dstatus // {lock, div_rst, track, code[4:0], coarse[5:0], integ[17:0]}
);

  // The Icarus shim moves at most 32 bits a port, so the outputs are split in two.
  logic [5:0]        coarse;
  logic              div_rst;
  logic              lock;
  logic signed [4:0] code;
  logic [17:0]       integ;
  logic              track;

  bomrell_ctrl #(
    .CoarsePreset(CoarsePreset),
    .IntegPreset (IntegPreset),
    .DivResetCycles(DivResetCycles)
  ) u_bomrell_ctrl (
    .ref_clk  (din[8]),
    .rst_n    (din[9]),
    .tdc_q    (din[7:0]),
    .coarse   (coarse),
    .fine     (dfine),
    .div_rst  (div_rst),
    .lock     (lock),
    .dbg_code (code),
    .dbg_integ(integ),
    .dbg_track(track)
  );

  assign dstatus = {lock, div_rst, track, code, coarse, integ};

endmodule
