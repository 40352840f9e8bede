// Acquire-to-track switch and lock indicator from the TDC code.
module lock_detect #(
  parameter int CodeBits      = 5,
  parameter int AcquireCycles = 32, // quiet cycles before the track gains
  parameter int LockCycles    = 64  // further quiet cycles before lock
) (
  input  logic                       clk_i,
  input  logic                       rst_ni,
  input  logic                       enable_i, // low: back to acquire, unlocked
  input  logic signed [CodeBits-1:0] code_i,
  output logic                       track_o,
  output logic                       lock_o
);

  localparam int CountBits = $clog2(AcquireCycles > LockCycles ? AcquireCycles : LockCycles);

  logic                 quiet;
  logic [CountBits-1:0] count_q;
  logic                 track_q;
  logic                 lock_q;

  assign quiet = (code_i >= -1) && (code_i <= 1);

  // QUIET RUN COUNTER
  // Both thresholds count consecutive cycles with abs(code) <= 1. A larger
  // code restarts the count but never returns the filter to acquire.
  always_ff @(posedge clk_i or negedge rst_ni) begin : run_counter
    if (!rst_ni) begin
      count_q <= '0;
      track_q <= 1'b0;
      lock_q  <= 1'b0;
    end else if (!enable_i) begin
      count_q <= '0;
      track_q <= 1'b0;
      lock_q  <= 1'b0;
    end else if (!quiet) begin
      count_q <= '0;
    end else if (!track_q) begin
      if (count_q == CountBits'(AcquireCycles - 1)) begin
        count_q <= '0;
        track_q <= 1'b1;
      end else begin
        count_q <= count_q + 1'b1;
      end
    end else if (!lock_q) begin
      if (count_q == CountBits'(LockCycles - 1)) begin
        lock_q <= 1'b1;
      end else begin
        count_q <= count_q + 1'b1;
      end
    end
  end

  assign track_o = track_q;
  assign lock_o  = lock_q;

`ifndef SYNTHESIS
  always @(posedge clk_i) begin : check_lock_in_track
    if (rst_ni) begin
      assert (!lock_q || track_q) else $error("lock asserted in acquire");
    end
  end
`endif

endmodule
