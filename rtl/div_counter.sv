// Free-running div_clk edge counter, carried into the ref_clk domain in Gray code.
module div_counter #(
  parameter int CountBits = 12
) (
  input  logic                 div_clk_i,
  input  logic                 ref_clk_i,
  input  logic                 rst_ni,    // asynchronous, raw rst_n
  output logic [CountBits-1:0] count_o    // ref_clk domain, binary
);

  // DIV_CLK DOMAIN
  // Only differences of the count are used, so the release of the reset may
  // land anywhere in a div_clk period. Bit 0 is the only bit that leaves zero
  // on the first edge, so a late release cannot break the Gray sequence.
  logic [CountBits-1:0] binary_q;
  logic [CountBits-1:0] gray_q;

  always_ff @(posedge div_clk_i or negedge rst_ni) begin : div_count
    if (!rst_ni) begin
      binary_q <= '0;
      gray_q   <= '0;
    end else begin
      binary_q <= binary_q + 1'b1;
      gray_q   <= (binary_q + 1'b1) ^ ((binary_q + 1'b1) >> 1);
    end
  end

  // CROSSING
  logic [CountBits-1:0] gray_meta_q;
  logic [CountBits-1:0] gray_sync_q;

  always_ff @(posedge ref_clk_i or negedge rst_ni) begin : synchroniser
    if (!rst_ni) begin
      gray_meta_q <= '0;
      gray_sync_q <= '0;
    end else begin
      gray_meta_q <= gray_q;
      gray_sync_q <= gray_meta_q;
    end
  end

  // GRAY TO BINARY
  function automatic logic [CountBits-1:0] to_binary(logic [CountBits-1:0] gray);
    logic [CountBits-1:0] binary;
    binary[CountBits-1] = gray[CountBits-1];
    for (int i = CountBits - 2; i >= 0; i--) begin
      binary[i] = binary[i+1] ^ gray[i];
    end
    return binary;
  endfunction

  assign count_o = to_binary(gray_sync_q);

`ifndef SYNTHESIS
  // One bit a div_clk edge, else the crossing can capture a false count.
  logic [CountBits-1:0] gray_seen = '0;
  logic [CountBits-1:0] gray_moved;
  int                   bits_moved;
  always @(gray_q) begin : check_gray
    gray_moved = gray_q ^ gray_seen;
    bits_moved = 0;
    for (int i = 0; i < CountBits; i++) bits_moved += int'(gray_moved[i]);
    if (rst_ni) begin
      assert (bits_moved <= 1) else $error("Gray count moved %0d bits", bits_moved);
    end
    gray_seen = gray_q;
  end
`endif

endmodule
