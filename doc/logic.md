# Loop logic

The loop logic runs on ref_clk at 125 MHz. It captures the TDC thermometer on the falling edge of ref_clk, decodes it to the odd code, filters it with a proportional-integral filter and drives the fine bank through a first-order sigma-delta modulator and a thermometer decoder. The decode, the P+I sum, the modulator and the thermometer decode form a half-cycle path into the fine register, which is clocked on the next rising edge. A TDC comparison made at one rising edge therefore reaches fine[31:0] at the next rising edge, one reference cycle later.

For now bomrell_ctrl starts the loop from preset codes given as parameters. The sequencer, band search, coarse handover, loss rules, register block and DCC trim are not in this version.

| Module | Function |
|---|---|
| bomrell_ctrl | top: reset synchroniser, divider restart, loop enable, TDC capture, fine register |
| tdc_decode | counts the ones of tdc_q and gives the code 2n-7 |
| loop_filter | integrator and P+I sum with acquire and track gains, clamp, preset |
| sigma_delta | first-order modulator from the 12-bit fraction to an integer fine count |
| thermometer | fine count 0 to 32 to fine[31:0], filled from bit 0 |
| lock_detect | acquire-to-track switch and lock |

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_clk | in | 125 MHz reference |
| rst_n | in | asynchronous reset, active low, released through a two-flop synchroniser |
| tdc_q[7:0] | in | TDC thermometer, bit i set when the phase error passes threshold i |
| coarse[5:0] | out | coarse code, held at CoarsePreset |
| fine[31:0] | out | fine thermometer, registered on the rising edge of ref_clk |
| div_rst | out | divider reset, high in reset and released on a rising edge of ref_clk |
| lock | out | lock indicator |
| dbg_code[4:0] | out | signed code decoded from the captured tdc_q |
| dbg_integ[17:0] | out | integrator, integer part in [17:12] |
| dbg_track | out | high when the track gains are in use |

| Parameter | Default | Meaning |
|---|---|---|
| CoarsePreset | 32 | coarse code |
| IntegPreset | 16 << 12 (16.0 units) | integrator preset, 6 integer and 12 fractional bits |
| DivResetCycles | 4 | rising edges that div_rst stays high after the synchroniser releases |
| AcquireCycles | 32 | quiet cycles before the track gains |
| LockCycles | 64 | further quiet cycles before lock |

A higher fine count must raise the DCO frequency. The fine bank in the DCO has to decode fine[i] so that a set bit removes its unit's capacitance (or an inversion is placed between the logic and the bank).

## Filter arithmetic

The filter word is unsigned with 6 integer and 12 fractional bits, in fine units, so one LSB is 1/4096 of a fine unit. The code e is the odd code 2n-7 (-7 to +9) of the tdc_q captured on the falling edge before rising edge k. At rising edge k the registers take

- integrator: I[k] = clamp(I[k-1] + Ki·e)
- filter word: v[k] = clamp(I[k-1] + Kp·e)
- modulator: s[k] = (s[k-1] + frac(v[k])) mod 4096, with carry c[k] = 1 when the sum reaches 4096
- fine count: f[k] = int(v[k]) + c[k], and fine[31:0] = thermometer(f[k])

where clamp() limits to 0 to 32·4096 LSB. The word uses the integrator before this cycle's step, which keeps the step adder off the half-cycle path. A model that reproduces the loop must use the same order. At v = 32.0 the fraction is zero, so f never exceeds 32.

| Setting | Kp | Kp in LSB | Ki | Ki in LSB |
|---|---|---|---|---|
| acquire | 9/32 | 1152 | 1/256 | 16 |
| track | 3/32 | 384 | 1/512 | 8 |

Gains are per unit of the odd code. A positive code (div_clk late, DCO slow) raises both the integrator and the word. The gains are loop_filter parameters, so a later register block can replace them with selectable values.

## Start-up and lock

rst_n is synchronised with two flops. div_rst stays high for DivResetCycles further rising edges and falls on the sixth rising edge after rst_n rises. The loop is enabled two rising edges after div_rst falls. Until then the integrator is loaded with IntegPreset, the modulator accumulator is held at zero and fine holds the thermometer of the preset's integer part (0x0000FFFF for 16.0), which is also the reset value of the fine register. The first loop update is at the third rising edge after div_rst falls.

lock_detect counts consecutive cycles with abs(code) <= 1. After 32 it switches the filter to the track gains, and after 64 more it asserts lock. A larger code restarts the count but does not return the filter to acquire. Lock stays asserted until reset, because the loss rules are not implemented yet.

## Cosimulation in ngspice

The wrapper bomrell_cosim (tb/cosim/bomrell_cosim.sv, timescale 1 ps) packs the ports of bomrell_ctrl into one input and two outputs. The Icarus shim of d_cosim moves at most 32 bits a port, so the outputs are split. A scratch deck with a 48-bit output received wrong values in its upper and lower bits. Inputs come first and outputs next, each in declaration order, and within a port the first pin of the d_cosim vector is the most significant bit.

| d_cosim pins | Port | Bits, first pin first |
|---|---|---|
| inputs 1 to 10 | din[9:0] | rst_n, ref_clk, tdc_q[7] ... tdc_q[0] |
| outputs 1 to 32 | dfine[31:0] | fine[31] ... fine[0] |
| outputs 33 to 64 | dstatus[31:0] | lock, div_rst, dbg_track, dbg_code[4:0], coarse[5:0], dbg_integ[17:0] |

`make -f rtl/rtl.mk cosim` compiles the wrapper and the RTL with `iverilog -g2012` into build/cosim/bomrell_cosim.vvp and writes build/cosim/bomrell_cosim.mod, which holds a single line:

```
.model bomrell_cosim d_cosim simulation="ivlng" delay=1p sim_args=["<absolute path>/build/cosim/bomrell_cosim.vvp"]
```

The .vvp path is absolute because libvvp opens it relative to the working directory of ngspice. ngspice resolves a relative `.include` against the folder of the deck that contains it and does not expand environment variables in a netlist. A deck in benches/ therefore uses `.include ../build/cosim/bomrell_cosim.mod`. A deck written into a signoff run folder must carry the expanded path, that is the bench script writes `.include <$ROOT>/build/cosim/bomrell_cosim.mod` with $ROOT substituted. The d_cosim output delay defaults to 1 ns, so the model sets it to 1 ps. libvvp.so and the shim (ivlng.so, ivlng.vpi) are found in /usr/local/lib/ngspice.

benches/cosim_smoke.sp clocks the wrapper at 125 MHz from a pulse source (rising edges at 4 ns + k·8 ns) through adc_bridge with 1 ps delays, releases rst_n at 50 ns and holds tdc_q at 8'hFF (code +9, acquire throughout). fine, coarse, the status bits and the integrator come back through dac_bridge (20 ps edges) and are summed into analog nodes. The integrator rises 144 LSB a cycle from its first update at 116 ns. The deck checks it and the fine count against the Icarus testbench and prints `cosim_smoke failures=N`. It runs in about 8 s.

| Time | Integrator (LSB), expected | ngspice | Fine count, Icarus | ngspice |
|---|---|---|---|---|
| 2 µs | 65536 + 144·236 = 99520 | 99520 | 27 | 27 |
| 3 µs | 65536 + 144·361 = 117520 | 117520 | 31 | 31 |
| 4 µs | clamped, 131072 | 131072 | 32 | 32 |

## Tests

`make rtl-test` (rtl/rtl.mk) builds every testbench in tb/ with Icarus Verilog 13 and runs it. A bench prints PASS and FAIL lines and ends with $fatal on a failure. The target fails on a non-zero exit, a FAIL line or an assertion message.

| Testbench | Checks | Result |
|---|---|---|
| tdc_decode_tb | the nine thermometer codes give -7 to +9, and three bubbles give the code of their count of ones | pass |
| thermometer_tb | counts 0, 1, 31 and 32, then every other count | pass |
| loop_filter_tb | integrator slope for held codes +1 and -3 in both settings (and +9, -7 in acquire), exactly Ki·code LSB every cycle; P term exactly Kp·code; sign; preset with a fraction; clamps at 0 and 32 units | pass |
| sigma_delta_tb | the count averaged over 4096 cycles equals the input within one LSB for seven inputs from 0 to 32.0, and moves by at most one; integer part when disabled | pass |
| bomrell_ctrl_tb | reset test (no x or z on any output after every ref_clk edge from the first, 3468 edges, including an asynchronous reset mid-run); div_rst timing and its release on a rising edge; codes frozen for two cycles; a code step reaches fine at the next rising edge; sign of fine for codes +1 and -1; track after 32 and lock after 64 quiet cycles, and the restart of the count; the cosimulation reference values | pass, unknown_outputs = 0 |

Removing the fine register's reset, changing Ki, reversing the integrator's sign, enabling the loop a cycle early or decoding the first zero instead of the count each make at least one bench fail.

`make -f rtl/rtl.mk rtl-synth` runs `read_slang` and `synth` in yosys. The logic has 83 flip-flops and about 440 gates before mapping to the kit's cells. Timing of the half-cycle path is left to the flow.
