// Register block of the loop logic on an 8-bit write and read port.
module regs #(
  parameter logic [7:0] ControlReset  = 8'h00, // bit 0 set: manual mode from reset
  parameter logic [5:0] CoarseReset   = 6'd32,
  parameter logic [7:0] FineReset     = 8'h40, // 6.2 fine units, 16.0
  parameter logic [1:0] GainReset     = 2'd0,
  parameter logic [5:0] DccTrimReset  = 6'd32
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [2:0]  addr_i,
  input  logic [7:0]  wdata_i,
  input  logic        we_i,
  output logic [7:0]  rdata_o,
  // status
  input  logic        lock_i,
  input  logic        ready_i,         // duty trim done after lock
  input  logic        track_i,
  input  logic        cal_fail_i,
  input  logic        loss_i,          // loss of lock in track
  input  logic [3:0]  state_i,
  input  logic [5:0]  coarse_i,
  input  logic [17:0] integ_i,
  input  logic [5:0]  dcc_trim_i,      // code at the corrector's pin
  input  logic        dcc_limit_i,
  // control
  output logic        manual_o,
  output logic        restart_o,       // one-cycle pulse
  output logic        hold_o,
  output logic        handover_off_o,
  output logic        slew_off_o,
  output logic [5:0]  coarse_override_o,
  output logic [7:0]  fine_override_o, // 6.2 fine units
  output logic [1:0]  gain_select_o,
  output logic        dcc_manual_o,
  output logic [5:0]  dcc_trim_o       // manual trim code
);

  localparam logic [2:0] Control        = 3'd0;
  localparam logic [2:0] CoarseOverride = 3'd1;
  localparam logic [2:0] FineOverride   = 3'd2;
  localparam logic [2:0] GainSelect     = 3'd3;
  localparam logic [2:0] Status         = 3'd4;
  localparam logic [2:0] CoarseReadback = 3'd5;
  localparam logic [2:0] FineReadback   = 3'd6;
  localparam logic [2:0] DccTrim        = 3'd7;

  // Control bit 1 is the restart strobe and never holds a one.
  localparam logic [7:0] ControlMask = 8'h1D;

  logic [7:0] control_q;
  logic       restart_q;
  logic [5:0] coarse_q;
  logic [7:0] fine_q;
  logic [1:0] gain_q;
  logic [5:0] dcc_trim_q;
  logic       dcc_manual_q;
  logic [7:0] fine_readback;
  logic       loss_flag_q;

  logic [2:0] state_code; // Failed (6) is the highest state

  assign fine_readback = integ_i[17:10];
  assign state_code    = state_i[2:0];

  // WRITE PORT
  logic [7:0] control_d;
  logic       restart_d;
  logic [5:0] coarse_d;
  logic [7:0] fine_d;
  logic [1:0] gain_d;
  logic [5:0] dcc_trim_d;
  logic       dcc_manual_d;
  logic       loss_flag_d;

  logic       write_control;
  logic       write_dcc_trim;

  assign write_control  = we_i && addr_i == Control;
  assign write_dcc_trim = we_i && addr_i == DccTrim;

  assign control_d    = write_control ? (wdata_i & ControlMask) : control_q;
  assign restart_d    = write_control && wdata_i[1];
  assign coarse_d     = (we_i && addr_i == CoarseOverride) ? wdata_i[5:0] : coarse_q;
  assign fine_d       = (we_i && addr_i == FineOverride) ? ((wdata_i > 8'h80) ? 8'h80 : wdata_i)
                                                          : fine_q;
  assign gain_d       = (we_i && addr_i == GainSelect) ? wdata_i[1:0] : gain_q;
  assign dcc_trim_d   = write_dcc_trim ? wdata_i[5:0] : dcc_trim_q;
  assign dcc_manual_d = write_dcc_trim ? wdata_i[6] : dcc_manual_q;

  // LOSS FLAG
  // Sticky until a write of 1 to status bit 4. A loss at the same edge as the
  // clearing write wins, so no event is missed.
  assign loss_flag_d = loss_i || (loss_flag_q && !(we_i && addr_i == Status && wdata_i[4]));

  // REGISTERS
  // Only a write, the end of the restart strobe or a loss moves them.
  logic regs_clk;
  logic regs_enable;

  assign regs_enable = !rst_ni || we_i || restart_q || loss_i;

  clock_gate u_regs_gate (
    .clk_i   (clk_i),
    .enable_i(regs_enable),
    .clk_o   (regs_clk)
  );

  always_ff @(posedge regs_clk or negedge rst_ni) begin : registers
    if (!rst_ni) begin
      control_q    <= ControlReset & ControlMask;
      restart_q    <= 1'b0;
      coarse_q     <= CoarseReset;
      fine_q       <= FineReset;
      gain_q       <= GainReset;
      dcc_trim_q   <= DccTrimReset;
      dcc_manual_q <= 1'b0;
      loss_flag_q  <= 1'b0;
    end else begin
      control_q    <= control_d;
      restart_q    <= restart_d;
      coarse_q     <= coarse_d;
      fine_q       <= fine_d;
      gain_q       <= gain_d;
      dcc_trim_q   <= dcc_trim_d;
      dcc_manual_q <= dcc_manual_d;
      loss_flag_q  <= loss_flag_d;
    end
  end

  // READ PORT
  always_comb begin : read_port
    case (addr_i)
      Control:        rdata_o = control_q;
      CoarseOverride: rdata_o = {2'b00, coarse_q};
      FineOverride:   rdata_o = fine_q;
      GainSelect:     rdata_o = {6'd0, gain_q};
      Status:         rdata_o = {lock_i, ready_i, cal_fail_i, loss_flag_q, track_i, state_code};
      CoarseReadback: rdata_o = {2'b00, coarse_i};
      FineReadback:   rdata_o = fine_readback;
      default:        rdata_o = {dcc_limit_i, dcc_manual_q, dcc_trim_i};
    endcase
  end

  assign manual_o          = control_q[0];
  assign restart_o         = restart_q;
  assign hold_o            = control_q[2];
  assign handover_off_o    = control_q[3];
  assign slew_off_o        = control_q[4];
  assign coarse_override_o = coarse_q;
  assign fine_override_o   = fine_q;
  assign gain_select_o     = gain_q;
  assign dcc_manual_o      = dcc_manual_q;
  assign dcc_trim_o        = dcc_trim_q;

`ifndef SYNTHESIS
  always @(posedge clk_i) begin : check_fields
    if (rst_ni) begin
      assert (fine_q <= 8'h80) else $error("fine override %0d above 32 units", fine_q);
      assert ((control_q & ~ControlMask) == 8'h00) else $error("reserved control bits set");
      assert (!state_i[3]) else $error("sequencer state %0d does not fit the status register", state_i);
    end
  end

  always @(posedge clk_i) begin : check_gate
    if (rst_ni && !regs_enable) begin
      assert ({control_d, restart_d, coarse_d, fine_d, gain_d, dcc_trim_d, dcc_manual_d,
               loss_flag_d} ==
              {control_q, restart_q, coarse_q, fine_q, gain_q, dcc_trim_q, dcc_manual_q,
               loss_flag_q})
        else $error("registers change behind a closed clock gate");
    end
  end
`endif

endmodule
