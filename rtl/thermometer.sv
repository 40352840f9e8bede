// Binary-to-thermometer decoder for the fine bank.
module thermometer #(
  parameter int Units     = 32,
  parameter int CountBits = 6
) (
  input  logic [CountBits-1:0] count_i, // units on, 0 to Units
  output logic [Units-1:0]     fine_o   // filled from bit 0 up
);

  always_comb begin : decode
    for (int i = 0; i < Units; i++) begin
      fine_o[i] = (CountBits'(i) < count_i);
    end
  end

endmodule
