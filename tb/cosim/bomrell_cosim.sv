// Cosimulation wrapper of bomrell_ctrl with packed ports for d_cosim.
`timescale 1ps/1ps
module bomrell_cosim #(
  parameter logic [5:0]  CoarsePreset   = 6'd32,
  parameter logic [17:0] IntegPreset    = 18'(16 << 12),
  parameter int          BiasWaitCycles = 256,
  parameter int          DivResetCycles = 4
) (
  input  wire [10:0] din,    // {div_clk, rst_n, ref_clk, tdc_q[7:0]}
  output wire [31:0] dfine,  // fine[31:0]
  output wire [31:0] dstatus, // {lock, div_rst, track, code[4:0], coarse[5:0], integ[17:0]}
  output wire [7:0]  dstate  // {cal_fail, loop_enable, ready, bias_settle, state[3:0]}
);

  // The Icarus shim moves at most 32 bits a port, so the outputs are split.
  logic [5:0]        coarse;
  logic              div_rst;
  logic              bias_settle;
  logic              lock;
  logic              ready;
  logic signed [4:0] code;
  logic [17:0]       integ;
  logic              track;
  logic [3:0]        state;
  logic              cal_fail;
  logic              loop_enable;

  // Manual mode from reset: no band search, the loop starts from the presets.
  bomrell_ctrl #(
    .ControlReset  (8'h01),
    .CoarsePreset  (CoarsePreset),
    .IntegPreset   (IntegPreset),
    .BiasWaitCycles(BiasWaitCycles),
    .DivResetCycles(DivResetCycles)
  ) u_bomrell_ctrl (
    .ref_clk        (din[8]),
    .rst_n          (din[9]),
    .div_clk        (din[10]),
    .tdc_q          (din[7:0]),
    .duty_hi        (1'b0),    // the loop's transistor run holds the trim at code 32
    .reg_addr       (3'd0),
    .reg_wdata      (8'h00),
    .reg_we         (1'b0),
    .reg_rdata      (),
    .coarse         (coarse),
    .fine           (dfine),
    .div_rst        (div_rst),
    .bias_settle    (bias_settle),
    .lock           (lock),
    .ready          (ready),
    .dcc_trim       (),
    .dbg_code       (code),
    .dbg_integ      (integ),
    .dbg_track      (track),
    .dbg_state      (state),
    .dbg_cal_fail   (cal_fail),
    .dbg_loop_enable(loop_enable)
  );

  assign dstatus = {lock, div_rst, track, code, coarse, integ};
  assign dstate  = {cal_fail, loop_enable, ready, bias_settle, state};

endmodule
