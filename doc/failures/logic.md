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

The logic bench's handover_carry case (`signoff sim signoff/bomrell.toml logic`, model parameters from the runs named in model/rnm_params.svh) locks at coarse 31 and drifts the DCO down at 50 kHz/us, with bit 5 heavy and bits 0 to 4 light by 0.1 LSB each. The step from 31 to 32 is then about 1.56 coarse LSB at tt, against the 0.99 LSB that the fixed HandoverUnits of 14.5 fine units stands for. Within 2 us of that handover the phase error reached 966 ps, the saturated-run rule lost lock and the sequencer searched again. Run with `+lower_error=0` (bit 5 heavy by 0.1 LSB alone) the case kept lock through both handovers with a worst error of 17 ps. With `+lower_error=50` the first handover held, but the handover was not re-armed while the drift kept the code above 1, so the integrator reached its 32-unit clamp and lock fell at 494 us. The cause is one shift for every transition where the second review's case 1 asks for each transition's shift from the simulated bit weights. It was not fixed in that attempt, and the case stayed in the bench as a miss (attempt 2 below).

## Two-unit ramp in track

Since the track gains became Kp 3/64 and Ki 1/4096, the logic bench's ramp_2_units case (two fine units over 2000 cycles, up and back) reaches a code of 5, where the slew rule takes the acquire gains, and lock is held. At abs(code) <= 1 the track integrator moves 1/4096 unit a cycle, a quarter of that ramp's rate. The case stayed as a miss in that attempt. ramp_2_units_slow (the same ramp over 20000 cycles, about half the integrator's rate) holds abs(code) <= 1.

## Run boost after 16 codes raised the peaking

The first run boost multiplied the integrator step by eight from the 16th code of one sign in track, the run that already holds acquire. It held ramp_2_units within ±1 in the loop model and in the logic bench. The model run of the three corners (`python3 model/loop_model.py` on the block figures of the last CI run's model bench, with the phase-noise curve fitted to the totals at 1 and 10 MHz in the phase-noise note) then read a peaking of 1.85 dB at tt, 1.87 dB at ss and 1.64 dB at ff, against 0.68, 0.66 and 0.70 dB without the boost. Runs of 16 are common in lock, where the P term alone holds a small offset while the track integrator creeps, so the boost raised the integral gain in the small-signal regime. The boost now starts at the 32nd code of one sign. At tt the transfer figures are then exactly those without the boost, and the ramp still holds ±1.

## Run boost at every code peaked a large reference wander

The boost after 32 codes first applied at every code. Its model run at tt, ss and ff left the specification's transfer figures (0.5 ps probe) as they were, but the transfer for a probe of one TDC step (6.9 ps at tt) read 7.3 dB of peaking at tt, 7.7 dB at ss and 6.9 dB at ff, against 0.36 to 0.42 dB without the boost. At 0.37 to 0.7 MHz such a probe holds the code at 3 or more for runs longer than 32, and the boosted integrator overshot. The boost now applies at abs(code) <= 1, and at larger codes only while a handover settles (from the step until the re-arm), where the mismatched carry needs it. The same sweep at tt, fraction 0, then read at most 1.5 dB, against 6.7 dB with the boost at every code.

## Mismatched carry stepping straight back

With the run boost, a scratch loop-model case at coarse 31 with the 31 to 32 carry 8.9 units above HandoverUnits (drift as in handover_carry) kept lock, but stepped 31, 32, 31, 32, 31, 32 in 1300 cycles. The carry of about 23.4 units leaves the integrator settled near 4.6 units after a step up at 28, which is inside the step-down threshold, and the 64-edge re-arm only delays the step back. A step against the direction of the last one now needs an integer part of at most 2 (down) or at least 30 (up). The same case then stepped 31 to 32 and 32 to 33 only, at tt, ss and ff and with the carry error of either sign.

## Coarse handover across the carry, attempt 2

With the reverse thresholds and the run boost, the logic bench (`python3 benches/logic.py` on the RTL of commit 6175f2f) printed `failures = 0`. handover_carry stepped 31 to 32 at 185.1 us and 32 to 33 at 483.7 us with no lock drop, no return to the search and no slip, and its worst phase error after lock was 367 ps, during the settling after the first step. The case now also fails when the second handover is a step back, so the pass means two steps up. ramp_2_units held abs(code) <= 1 with a worst error of 4.1 ps after lock.

## Lock held while the loop slipped cycles

Seen in the logic bench with added cases of a DCO step in track (tb/logic_tb.sv, `slip_step_up` and `slip_step_down` groups at tt, RTL of commit 18ee720): steps of +12, +16 and +20 MHz and of -16 MHz slipped two to five div_clk cycles in the 8 us after the step while lock stayed high, and the loop went on in track. The review's copy of the bench had shown the same for 12, 16 and 20 MHz, with lock high for 10 to 29 us.

Cause: the slip window passes one count of synchroniser error, so one slip alone is not a loss, and a loop that slips passes through the centre codes at every slip, which restarts the run of 256 saturated codes. The phase-wrap rule of that commit (a saturated code right after one saturated at the other end) caught the -8, -12 and -20 MHz steps but not the others. Near half a reference period the TDC reads the falling edge of ref_clk, so its code runs back through the thresholds in about 50 ps and a slip shows as a quick pass through the middle codes as often as a direct jump.

Fix: lock_detect also counts the saturated codes in each 256-cycle slip window and loses lock at the 224th (SaturatedShare). The wrap rule stays, since it acts at the first slip when the jump is direct. In the logic bench of commit 914b413 every step of 8 to 20 MHz of either sign dropped lock 1.81 to 1.82 us after the step, before the first slip or 0.54 to 0.91 us after it, and locked again with the step still on (doc/logic_bench.md). A share of 192 dropped lock 1.56 us after the step in the same cases. In the loop model (tests/cases block figures, model) the share lowers the largest step that track follows without a loss from 3.17 to 2.92 MHz at ff, and a share of 192 to 2.67 MHz, against the 2 MHz of the step case. We kept 224 for the wider margin.

## Logic fault's patch left behind by the new loss rules

Seen with `patch --dry-run -p1` on tests/faults/logic_loss_in_acquire.patch before the last CI run: its hunk in rtl/lock_detect.sv failed, so signoff could not have planted the fault.

Cause: the saturated-share and wrap rules changed the loss_event line that the patch edits, and the patch was not made again with the RTL.

Fix: the patch is made again from the present RTL, with the same slip (loss rules armed in acquisition, in lock_detect and in the sequencer).

## Unknown-output check in the trim testbench

The first run of dcc_trim_tb, before the trim logic was committed, failed two checks (the outputs before lock and after the first search) while trim and limit printed known values. The checks tested `$isunknown` on the concatenation of trim and limit, which Icarus 13 reads as unknown with every bit known, as logic_tb's own note on its outputs says. The bench now tests each output on its own, and both checks pass. The logic was not at fault.

## Ready and dead-band checks

Two checks failed on their first runs, each through the bench and not the logic:
- dcc_trim_tb expected the code to hold at the refresh after eight alternating ones, but that refresh decided the same way as the eighth, so the dead band moved the code as it should. The check now applies a decision against the eighth.
- dcc_ready_manual in logic_tb read the pin at the rising edge where its register changes, and read the status register across the first edge of the search, which then counted one edge short. Both now sample 1 ns after the edge, and the status read runs beside the count.

## Handover carry with the whole-cycle fine path

Seen in the logic bench on commit 6ff93c5, where the ready flag meets the whole-cycle fine path: handover_carry lost lock at 188.09 us, 2.6 us after the 31 to 32 step, with the worst error at 378 ps, and the sequencer searched again. The same group built from commit 8df9227 alone failed the same way.

Cause: the carry about 9 units off the shift held the code saturated, and the boost of the large codes waited for the 32 codes of a one-sided run. With the second cycle of latency the loop then rang between -7 and +9 (about 120, 60 and 70 cycles of each), and the saturated share of one slip window reached 224. A scratch copy with a settling boost of x4 or x16 instead of x8 failed the same way.

Fix: while a step settles, codes with abs(code) > 1 take the boost from their first code (rtl/loop_filter.sv, and the same rule in the model). The bench on commit 3d63347 passed the case with a worst error of 172.2 ps after lock, and every other case passed. A doubled acquire Kp while settling also passed (244.5 ps) in a scratch copy and was not kept.
