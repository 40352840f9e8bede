// Picks the candidate of the TDC code from its ones, counted in two halves.
module code_pick #(
  parameter int Width = 6
) (
  input  logic [8:0][Width-1:0] candidates_i, // one for each count of ones, 0 to 8
  input  logic [2:0]            low_i,        // ones of tdc_q[3:0]
  input  logic [2:0]            high_i,       // ones of tdc_q[7:4]
  output logic [Width-1:0]      pick_o        // candidate low_i + high_i
);

  // The sum of the two halves is never formed. Each half selects by its own
  // one-hot decode, which keeps the ones count out of the half-cycle path.
  logic [4:0]            low_hot;
  logic [4:0]            high_hot;
  logic [4:0][Width-1:0] partial; // partial[j]: candidate low_i + j

  for (genvar i = 0; i < 5; i++) begin : decode
    assign low_hot[i]  = low_i == 3'(i);
    assign high_hot[i] = high_i == 3'(i);
  end

  for (genvar j = 0; j < 5; j++) begin : by_high
    assign partial[j] = ({Width{low_hot[0]}} & candidates_i[j]) |
                        ({Width{low_hot[1]}} & candidates_i[j + 1]) |
                        ({Width{low_hot[2]}} & candidates_i[j + 2]) |
                        ({Width{low_hot[3]}} & candidates_i[j + 3]) |
                        ({Width{low_hot[4]}} & candidates_i[j + 4]);
  end

  assign pick_o = ({Width{high_hot[0]}} & partial[0]) |
                  ({Width{high_hot[1]}} & partial[1]) |
                  ({Width{high_hot[2]}} & partial[2]) |
                  ({Width{high_hot[3]}} & partial[3]) |
                  ({Width{high_hot[4]}} & partial[4]);

endmodule
