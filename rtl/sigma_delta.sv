// First-order sigma-delta modulator from the filter word to a fine count.
module sigma_delta #(
  parameter int FracBits = 12,
  parameter int IntBits  = 6,
  parameter int FineMax  = 32,
  parameter int Width    = IntBits + FracBits
) (
  input  logic               clk_i,
  input  logic               rst_ni,
  input  logic               enable_i, // low: accumulator cleared, integer part out
  input  logic [Width-1:0]   word_i,   // at most FineMax units
  output logic [IntBits-1:0] count_o
);

  logic [FracBits-1:0] acc_q;
  logic [FracBits:0]   acc_sum;
  logic                carry;

  assign acc_sum = {1'b0, acc_q} + {1'b0, word_i[FracBits-1:0]};
  assign carry   = enable_i & acc_sum[FracBits];
  assign count_o = word_i[Width-1:FracBits] + IntBits'(carry);

  always_ff @(posedge clk_i or negedge rst_ni) begin : accumulator
    if (!rst_ni) begin
      acc_q <= '0;
    end else if (!enable_i) begin
      acc_q <= '0;
    end else begin
      acc_q <= acc_sum[FracBits-1:0];
    end
  end

`ifndef SYNTHESIS
  always @(posedge clk_i) begin : check_count
    if (rst_ni) begin
      assert (count_o <= IntBits'(FineMax))
        else $error("fine count %0d above %0d", count_o, FineMax);
    end
  end
`endif

endmodule
