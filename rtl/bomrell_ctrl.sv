// Loop controller of the Bomrell PLL, started from preset codes.
module bomrell_ctrl #(
  parameter logic [5:0]  CoarsePreset   = 6'd32,
  parameter logic [17:0] IntegPreset    = 18'(16 << 12), // 6.12 fine units
  parameter int          DivResetCycles = 4,             // div_rst high after reset release
  parameter int          AcquireCycles  = 32,
  parameter int          LockCycles     = 64
) (
  input  logic              ref_clk,
  input  logic              rst_n,      // asynchronous, active low
  input  logic [7:0]        tdc_q,
  output logic [5:0]        coarse,
  output logic [31:0]       fine,
  output logic              div_rst,
  output logic              lock,
  output logic signed [4:0] dbg_code,   // code as captured
  output logic [17:0]       dbg_integ,  // integrator, integer part in [17:12]
  output logic              dbg_track
);

  localparam int FracBits = 12;
  localparam int IntBits  = 6;
  localparam int Width    = IntBits + FracBits;
  localparam int Units    = 32;

  // Fine register leaves reset at the preset so the DCO never sees an empty bank.
  localparam int          PresetUnits = int'(IntegPreset[Width-1:FracBits]);
  localparam logic [32:0] FineFill    = (33'd1 << PresetUnits) - 33'd1;
  localparam logic [31:0] FineReset   = FineFill[31:0];

  // RESET SYNCHRONISER
  logic [1:0] rst_sync_q;
  logic       rst_sync_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin : reset_sync
    if (!rst_n) begin
      rst_sync_q <= 2'b00;
    end else begin
      rst_sync_q <= {rst_sync_q[0], 1'b1};
    end
  end

  assign rst_sync_n = rst_sync_q[1];

  // DIVIDER RESTART AND LOOP ENABLE
  // The loop waits two cycles after the release because the first div_clk edge
  // and the TDC code that follows it are not yet meaningful.
  localparam int RestartBits = $clog2(DivResetCycles + 1);

  logic [RestartBits-1:0] restart_count_q;
  logic                   div_rst_q;
  logic [1:0]             enable_q;
  logic                   loop_enable;

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin : restart
    if (!rst_sync_n) begin
      restart_count_q <= '0;
      div_rst_q       <= 1'b1;
      enable_q        <= 2'b00;
    end else begin
      if (div_rst_q) begin
        if (restart_count_q == RestartBits'(DivResetCycles - 1)) begin
          div_rst_q <= 1'b0;
        end else begin
          restart_count_q <= restart_count_q + 1'b1;
        end
      end
      enable_q <= {enable_q[0], ~div_rst_q};
    end
  end

  assign loop_enable = enable_q[1];

  // TDC CAPTURE
  // Captured on the falling edge, half a period after the comparison. From here
  // to the fine register is a half-cycle path.
  logic [7:0]        tdc_capture_q;
  logic signed [4:0] code;

  always_ff @(negedge ref_clk or negedge rst_sync_n) begin : tdc_capture
    if (!rst_sync_n) begin
      tdc_capture_q <= 8'h00;
    end else begin
      tdc_capture_q <= tdc_q;
    end
  end

  tdc_decode #(
    .Stages  (8),
    .CodeBits(5)
  ) u_tdc_decode (
    .tdc_q_i(tdc_capture_q),
    .code_o (code)
  );

  // LOCK AND FILTER SETTING
  logic track;

  lock_detect #(
    .CodeBits     (5),
    .AcquireCycles(AcquireCycles),
    .LockCycles   (LockCycles)
  ) u_lock_detect (
    .clk_i   (ref_clk),
    .rst_ni  (rst_sync_n),
    .enable_i(loop_enable),
    .code_i  (code),
    .track_o (track),
    .lock_o  (lock)
  );

  // FILTER, MODULATOR, DECODE
  logic [Width-1:0]   word;
  logic [Width-1:0]   integ;
  logic [IntBits-1:0] count;
  logic [Units-1:0]   fine_d;
  logic [Units-1:0]   fine_q;

  loop_filter #(
    .FracBits(FracBits),
    .IntBits (IntBits),
    .CodeBits(5),
    .FineMax (Units)
  ) u_loop_filter (
    .clk_i   (ref_clk),
    .rst_ni  (rst_sync_n),
    .load_i  (~loop_enable),
    .track_i (track),
    .code_i  (code),
    .preset_i(IntegPreset),
    .word_o  (word),
    .integ_o (integ)
  );

  sigma_delta #(
    .FracBits(FracBits),
    .IntBits (IntBits),
    .FineMax (Units)
  ) u_sigma_delta (
    .clk_i   (ref_clk),
    .rst_ni  (rst_sync_n),
    .enable_i(loop_enable),
    .word_i  (word),
    .count_o (count)
  );

  thermometer #(
    .Units    (Units),
    .CountBits(IntBits)
  ) u_thermometer (
    .count_i(count),
    .fine_o (fine_d)
  );

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin : fine_register
    if (!rst_sync_n) begin
      fine_q <= FineReset;
    end else begin
      fine_q <= fine_d;
    end
  end

  // OUTPUTS
  assign coarse    = CoarsePreset;
  assign fine      = fine_q;
  assign div_rst   = div_rst_q;
  assign dbg_code  = code;
  assign dbg_integ = integ;
  assign dbg_track = track;

`ifndef SYNTHESIS
  always @(posedge ref_clk) begin : check_frozen
    if (rst_sync_n && !loop_enable) begin
      assert (fine_q == FineReset) else $error("fine moved before the loop was enabled");
    end
  end
`endif

endmodule
