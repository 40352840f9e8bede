// Real-number model of the quad-core DCO: frequency from the bank codes.
`timescale 1ps/1fs
module dco_rnm (
  input  logic [5:0]  coarse,
  input  logic [31:0] fine,
  output real         freq_hz
);

`include "rnm_params.svh"

  localparam real UpdatePs = 1000.0; // refresh while drifting

  // CORNER FIGURES
  real cubic [0:3];        // 1/f^2 in 1/GHz^2 against x/32, highest power first
  real bit_weight [0:5];   // coarse LSB, the mean step of codes 0 to 31
  real unit_weight [0:3];  // coarse LSB, fine unit of core k
  real weight_error [0:5]; // coarse LSB, added to the bit weights
  bit  configured = 1'b0;

  // CASE SETTINGS
  real offset_hz = 0.0;
  real drift_hz_per_s = 0.0;
  real drift_start_ps = 0.0;
  bit  drifting = 1'b0;

  task automatic configure(input int corner);
    for (int k = 0; k < 4; k++) cubic[k] = rnm_cubic(corner, k);
    for (int b = 0; b < 6; b++) begin
      bit_weight[b] = rnm_bit_weight(corner, b);
      weight_error[b] = 0.0;
    end
    for (int k = 0; k < 4; k++) unit_weight[k] = rnm_unit_weight(corner, k);
    offset_hz = 0.0;
    drift_hz_per_s = 0.0;
    drift_start_ps = $realtime;
    drifting = 1'b0;
    configured = 1'b1;
    update();
  endtask

  task automatic set_offset(input real hz);
    offset_hz = hz;
    update();
  endtask

  // A new drift rate folds the drift so far into the offset, so the frequency
  // stays continuous.
  task automatic set_drift(input real hz_per_s);
    offset_hz = offset_hz + drift_so_far();
    drift_hz_per_s = hz_per_s;
    drift_start_ps = $realtime;
    drifting = hz_per_s != 0.0;
    update();
  endtask

  task automatic set_weight_error(input int bit_index, input real lsb);
    weight_error[bit_index] = lsb;
    update();
  endtask

  function automatic real drift_so_far();
    return drift_hz_per_s * ($realtime - drift_start_ps) * 1.0e-12;
  endfunction

  // FREQUENCY OF A CODE
  // fine[i] switches unit i, which sits in core i mod 4.
  function automatic real code_hz(input logic [5:0] coarse_code, input logic [31:0] fine_code);
    real x;
    real y;
    logic [31:0] core_bits;
    x = 0.0;
    for (int b = 0; b < 6; b++)
      if (coarse_code[b]) x += bit_weight[b] + weight_error[b];
    // Icarus 13 miscounts $countones of some expressions, so the mask goes
    // into a variable first.
    for (int k = 0; k < 4; k++) begin
      core_bits = fine_code & (32'h1111_1111 << k);
      x += unit_weight[k] * $countones(core_bits);
    end
    x = x / 32.0;
    y = ((cubic[0] * x + cubic[1]) * x + cubic[2]) * x + cubic[3];
    return 1.0e9 / $sqrt(y);
  endfunction

  function automatic real count_hz(input logic [5:0] coarse_code, input int count);
    logic [31:0] bits;
    bits = '0;
    for (int i = 0; i < count; i++) bits[i] = 1'b1;
    return code_hz(coarse_code, bits);
  endfunction

  // OUTPUT
  // Codes with an unknown bit give no frequency, so the divider stops.
  task automatic update();
    if (!configured || $isunknown(coarse) || $isunknown(fine)) begin
      freq_hz = 0.0;
    end else begin
      freq_hz = code_hz(coarse, fine) + offset_hz + drift_so_far();
    end
  endtask

  initial freq_hz = 0.0;

  always @(coarse or fine) update();

  always begin : drift_refresh
    wait (drifting);
    #(UpdatePs);
    update();
  end

endmodule
