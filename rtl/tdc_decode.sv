// Thermometer-to-odd-code decoder for the TDC outputs.
module tdc_decode #(
  parameter int Stages   = 8,
  parameter int CodeBits = 5
) (
  input  logic        [Stages-1:0]   tdc_q_i, // q_i set when the error passes threshold i
  output logic        [CodeBits-2:0] ones_o,  // n, the thresholds passed
  output logic signed [CodeBits-1:0] code_o   // 2n-Stages+1, never zero
);

  // COUNT ONES
  // A bubble only moves the code by two, so the ones are counted rather than
  // the position of the first zero located.
  logic [CodeBits-1:0] ones;

  always_comb begin : count_ones
    ones = '0;
    for (int i = 0; i < Stages; i++) begin
      ones = ones + CodeBits'(tdc_q_i[i]);
    end
  end

  // ODD CODE
  assign ones_o = ones[CodeBits-2:0];
  assign code_o = CodeBits'({ones, 1'b0}) - CodeBits'(Stages - 1);

endmodule
