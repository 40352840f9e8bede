# Logic failures

## Cosimulation ports wider than 32 bits

The first wrapper plan packed every output into one 48-bit port. A scratch deck with a 48-bit output showed wrong bits in ngspice, because the Icarus shim of d_cosim keeps one 32-bit word a port. We split the outputs into dfine[31:0] and dstatus[31:0], and the smoke deck now matches the Icarus testbench bit for bit.

## Testbench timing

Three early bench failures were errors in the benches, not in the logic: a combinational output read in the same time step as its input change, a preset read before the cycle that applies it, and a count-restart expectation one edge late. The benches now sample after a delay or an extra edge. No unit test has shown the logic itself wrong so far.

## Icarus $countones on an expression

The first Gray-code assertion in div_counter fired on every div_clk edge in bomrell_ctrl_tb, reporting 2 to 5 bits moved where the register moved one. A three-line scratch module showed the cause: Icarus 13 returns 3 for `$countones(g ^ h)` with g = 12'h001 and h = 12'h000. The assertions and the R7 check now count ones with a loop over the bits, and the benches do the same.

## Unknown-output check on the wider top

After the new ports were added, the reset test in bomrell_ctrl_tb counted every edge as unknown, while every output printed on those edges was known. We did not find why `$isunknown` on the 84-bit concatenation gave this. The bench now tests the XOR reduction of the same concatenation against 1'bx, which is x exactly when one bit is x or z, and the test reads zero unknown outputs.

## Count window assertion

band_search's check that a window fits the 12-bit count fired at elaboration, because it demanded Window0 < 2048 while the window is 2048. The real limit is the count at the top of the DCO range, about 1.13 times the window, so the assertion now requires 1.5 times the window to stay under 4096.

## Testbench timing, second round

Four bench failures in the new benches were errors in the benches: a cycle-count constant two edges short in band_search_tb, a neighbour case whose lock point was on the wrong side of code 37, a lock_detect_tb enable one edge ahead of the first code, and a sequencer_tb count of div_rst that started one edge into the restart. Each was fixed in the bench once the timing it expected had been checked against the code. No unit bench has shown the logic itself wrong so far.

## Loss of lock on a step that the loop follows

A cycle-by-cycle case worked through at ff (fine step 0.59 MHz, TDC step 7 ps) showed the rule of 16 saturated codes in 32 cycles firing on a +2 MHz DCO step in track. The code stays saturated for about 100 cycles while the integrator catches up, but the loop does not slip until the step nears 9 MHz. The rule counted saturation, which is normal for a large step, instead of slips. lock_detect now loses lock on a slip of 2 or more counts in a 256-cycle window, on 256 saturated codes in a row, or on a stopped div_clk. lock_detect_tb holds runs of up to 255 saturated codes without a loss.

## Coarse handover stepping back and forth

A worked case with bit weights 0.1 LSB off at the 31 to 32 carry showed the shift missing the true coarse step by several fine units. The integrator was left near the other threshold, and the handover fired again while the loop was still settling. The handover now waits for 64 quiet codes in a row after a step, which coarse_handover_tb checks with the integrator reloaded past a threshold right after a step.

## Neighbour count on an exact trial

The neighbour rule counted t+1 whenever the bit 0 trial t read E >= 0, so an exact count (E = 0) spent 2080 cycles on a neighbour that could never be kept, because only a strictly smaller error replaces t. The search now keeps t without a neighbour count on E = 0. The first run of bomrell_ctrl_tb after the change failed its automatic-start check with the loop enable at edge 7628 instead of 9708, because that bench's div_clk runs at exactly 125 MHz and its trial reads 2048. The bench now expects the shorter search.

## Testbench timing, third round

Three failures in the new benches were errors in the benches. In lock_detect_tb two runs of saturated codes of opposite sign were placed back to back, which is one run of 375 and rightly lost lock, so every run now starts after a quiet code. In coarse_handover_tb a disarm case reloaded the integrator at an enabled edge and stepped before the check. In band_search_tb the fast-trial case tested the trial's count on the wrong side of 2048. No unit bench showed the logic itself wrong.

## Coarse handover across the carry with bit-weight errors

The logic bench's handover_carry case (`signoff sim signoff/bomrell.toml logic`, model parameters from the runs named in model/rnm_params.svh) locks at coarse 31 and drifts the DCO down at 50 kHz/us, with bit 5 heavy and bits 0 to 4 light by 0.1 LSB each. The step from 31 to 32 is then about 1.56 coarse LSB at tt, against the 0.99 LSB that the fixed HandoverUnits of 14.5 fine units stands for. Within 2 us of that handover the phase error reached 966 ps, the saturated-run rule lost lock and the sequencer searched again. Run with `+lower_error=0` (bit 5 heavy by 0.1 LSB alone) the case kept lock through both handovers with a worst error of 17 ps. With `+lower_error=50` the first handover held, but the handover was not re-armed while the drift kept the code above 1, so the integrator reached its 32-unit clamp and lock fell at 494 us. The cause is one shift for every transition where the second review's case 1 asks for each transition's shift from the simulated bit weights. It is not fixed, and the case stays in the bench as a miss.

## Two-unit ramp in track

Since the track gains became Kp 3/64 and Ki 1/4096, the logic bench's ramp_2_units case (two fine units over 2000 cycles, up and back) reaches a code of 5, where the slew rule takes the acquire gains, and lock is held. At abs(code) <= 1 the track integrator moves 1/4096 unit a cycle, a quarter of that ramp's rate. The case stays as a miss. ramp_2_units_slow (the same ramp over 20000 cycles, about half the integrator's rate) holds abs(code) <= 1.
