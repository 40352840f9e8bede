# Loop logic

The loop logic runs on ref_clk at 125 MHz. After reset it waits for the bias, finds the coarse code with a counter-based binary search on div_clk, restarts the divider and closes the loop. It captures the TDC thermometer at the rising edge of ref_clk after each comparison, decodes it to the odd code, filters it with a proportional-integral filter and drives the fine bank through a first-order sigma-delta modulator with dithered rounding and a thermometer decoder. A comparison made at one rising edge is captured at the next and reaches fine[31:0] at the one after, so the loop has two reference cycles of latency and the path from the capture register to the fine register has a whole cycle. At a loop bandwidth near a sixtieth of the reference, the second cycle adds about 6 degrees of phase lag at the crossover. The gain products are constants picked by the ones count, and the modulator's count is the top of one sum of the word and the dithered accumulator, so the code waits on a single adder before the thermometer decode. The band search, the sequencer, the register block, the handover counts and the duty-cycle trim run on gated clocks while they hold still.

In track the logic follows drift on its own. When the integrator nears either end of the fine bank, the coarse code steps by one and the integrator moves by the fine units of one coarse step at the same edge. A large code in track takes the acquire gains for that cycle (slew rule), and a long run of codes of one sign doubles the integrator step (run boost). Loss of lock, an acquisition that does not lock and a search that ends out of reach all lead back to the band search, and three failures in a row set cal_fail. After each lock the logic also trims the duty-cycle corrector by a successive approximation on its duty comparator, and then follows the duty in lock.

| Module | Function |
|---|---|
| bomrell_ctrl | top: reset synchroniser, TDC capture, coarse and fine registers, gain and preset selection |
| sequencer | reset, bias wait, band search, divider restart, acquire, track, cal_fail |
| band_search | binary search of coarse[5:0], neighbour check, integrator preset |
| div_counter | div_clk edge counter, Gray-coded and synchronised into ref_clk by two flops |
| lock_detect | track and lock from quiet codes, loss from a phase wrap, a cycle slip, a long saturated run or a stopped div_clk, one-sided run, the lock register's next state |
| coarse_handover | coarse step and integrator shift in track, reverse thresholds, acquire-gain hold and re-arm after a step, settling flag for the boost |
| loop_filter | P+I sum with the integrator before its step, integrator, acquire and track gains picked by the ones count, slew rule, run boost, clamps, preset |
| sigma_delta | first-order modulator from the 12-bit fraction to an integer fine count, rounding dithered by a 31-bit LFSR |
| clock_gate | integrated clock gate (sg13g2_lgcp_1 in the flow, latch and AND in simulation) for registers idle in lock |
| thermometer | fine count 0 to 32 to fine[31:0], filled from bit 0 |
| tdc_decode | counts the ones of tdc_q and gives the code 2n-7 |
| dcc_trim | duty_hi synchroniser, trim search after lock, one-code steps in lock once two refreshes agree, clamp flag, ready flag, registered trim output |
| regs | eight 8-bit registers, sticky loss flag |

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_clk | in | 125 MHz reference |
| rst_n | in | asynchronous reset, active low, released through a two-flop synchroniser |
| div_clk | in | 125 MHz feedback clock, counted by the band search and the activity check |
| tdc_q[7:0] | in | TDC thermometer, bit i set when the phase error passes threshold i |
| duty_hi | in | corrector's duty comparator, high when the duty at the serializer clock pin is above 50 %, asynchronous |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | register write port, ref_clk domain |
| reg_rdata[7:0] | out | register read port, combinational from reg_addr |
| coarse[5:0] | out | coarse code, registered |
| fine[31:0] | out | fine thermometer, registered on the rising edge of ref_clk |
| div_rst | out | divider reset, registered, high in reset, bias wait and the restart |
| bias_settle | out | closes the settle switch of the bias block's reference filter, registered, high in reset and the bias wait, set asynchronously by reset |
| lock | out | lock indicator |
| ready | out | lock and the duty trim done, registered, 51 cycles after lock and low with it (see Ready flag) |
| dcc_trim[5:0] | out | DCC trim code, registered, from the trim search or from register 7 in manual trim |
| dbg_code[4:0] | out | signed code decoded from the captured tdc_q |
| dbg_integ[17:0] | out | integrator, integer part in [17:12] |
| dbg_track | out | lock_detect is in track |
| dbg_state[3:0] | out | sequencer state |
| dbg_cal_fail | out | sequencer in its failed state |
| dbg_loop_enable | out | filter running (acquire or track) |

A higher fine count and a higher coarse code both raise the DCO frequency. A div_clk count below its target therefore means a slow DCO, and it raises the coarse code in the search and the integrator preset after it. This polarity holds for every rule below.

## Sequencer

| Code | State | div_rst | Loop | Leaves |
|---|---|---|---|---|
| 0 | Reset | high | off | at the first edge after the synchroniser releases |
| 1 | BiasWait | high | off | after BiasWaitCycles, to Search, or to Restart in manual mode |
| 2 | Search | low | off | on the band search's done: to Restart, or a new search after a failure |
| 3 | Restart | high, then low | off | div_rst falls DivResetCycles edges in, Acquire two edges later |
| 4 | Acquire | low | on | to Track with the track flag |
| 5 | Track | low | on | to Search on a loss of lock |
| 6 | Failed | low | off | only on the restart strobe or reset |

bias_settle is high in Reset and BiasWait and low in every other state. It closes the switch across the bias block's reference filter, so that the filter starts from the reference diode's voltage at the end of the bias wait after any power-up or reset (doc/bias.md). A restart strobe skips the bias wait and leaves the switch open, since the filter has settled by then.

The divider runs through the search so that div_clk can be counted, and the restart then holds it in reset and releases it on a rising edge of ref_clk. The loop is enabled two edges after the release, once the first div_clk edge and the TDC code after it have passed.

A failure is a search that ends on code 0 or 63 with its count out of reach (see below), or an acquisition that has not locked AcquireTimeout cycles after the loop enable. Both count towards SearchTries (3). After a failure the sequencer starts a new search, and the third failure in a row sends it to Failed, where cal_fail is high, lock is low and fine holds the last preset (16 units after a failed search). A lock clears the count. A loss of lock in track starts a new search and is not counted, because the loop did lock.

In manual mode (control bit 0 at the end of the bias wait or at a restart strobe) the search is skipped. The coarse code is taken from the coarse override register during the restart, and the integrator is preset from the fine override register. Manual codes that cannot lock time out like any other acquisition, and the search that follows runs in automatic mode whatever the control register says. A restart strobe (control bit 1) from any state after the bias wait clears the failure count and starts again at the search, or at the restart in manual mode.

lock is registered in lock_detect, so after a restart strobe it falls one edge after the state leaves Track. A loss clears it one edge before the sequencer leaves Track.

## Band search

The search runs MSB first with fine held at 16 units. For each bit b from 5 down to 0 the trial code is the bits kept so far with bit b set. The coarse register takes the trial code, and after SettleCycles (32) the synchronised div_clk count is read. It is read again WindowB cycles later, and the difference N is the number of div_clk edges in the window. The target is the window length, since div_clk is 125 MHz at lock. A count below the target (DCO slow) keeps the bit.

The last trial t (bit 0 set) is counted over Window0 = 2048 cycles, where one count is 1.95 MHz of DCO. The neighbour is taken from this count, because it is the last one read and it belongs to t whether bit 0 is kept or not. With E = 2048 - N:
- E > 0 (t slow): the neighbour t+1 is counted, except at t = 63, where 63 is kept without a neighbour;
- E < 0 (t fast): the neighbour t-1 is counted;
- E = 0: t is kept and no neighbour is counted.

The neighbour is counted over 2048 cycles too, and it is kept only if the magnitude of its error is strictly smaller, so t is kept on a tie between the two counts. The integrator preset is 16 units + E x CountUnits from the kept code's own count, clamped to 4 to 28 units. A kept code of 0 or 63 whose unclamped preset lies outside 4 to 28 units is a failed search, and the preset is then 16 units. A stopped div_clk gives N = 0 at every trial, so the search ends on 63 and fails.

We lengthened the plan's windows of 256, 256, 512, 512, 1024 and 2048 cycles to 1024 for bits 5 to 1. With 256 cycles the first bit resolves 15.6 MHz a count, so a fraction of start phases clears bit 5 for a DCO 12 MHz fast and the search ends out of reach (second review, case 2). One search takes 9442 cycles from the start pulse to done (7 x 32 settle, 5 x 1024, 2 x 2048, and two cycles to finish), or 7362 cycles when no neighbour is counted.

The div_clk counter is 12 bits, binary in the div_clk domain with a registered Gray copy that crosses into ref_clk through two flops. Only differences of the count are used, so it never stops or clears except on rst_n. A window of 2048 cycles counts at most 2310 edges at the top of the ff range, well inside the 4096 wrap.

## Lock detection

lock_detect counts consecutive cycles with abs(code) <= 1. After AcquireCycles (32) it sets the track flag, and after LockCycles (64) more it asserts lock. A larger code restarts the count but does not leave track. In acquire, a run of OneSidedRun (16) codes of one sign also restarts the count, because such a run means that the integrator is still ramping toward the frequency and the phase error only sits inside the centre codes. Track's integral gain is 16 times smaller, so a loop that entered track on such a run left its residual frequency error for hundreds of cycles at a code of +3 (see the loop's failure notes). Five loss rules are armed in track only:
- a phase wrap, a saturated code directly after one saturated at the other end (+9 then -7, or -7 then +9);
- a saturated share, SaturatedShare (224) saturated codes within one slip window;
- a cycle slip, seen when the div_clk count over a window of SlipWindow (256) cycles differs from 256 by more than SlipTolerance (1);
- SaturatedRun (256) consecutive saturated codes (-7 or +9);
- a div_clk that did not advance by 28 to 36 counts over the last 32 cycles, checked every 32 cycles from the loop enable.

A loop that slips holds its code saturated except for a few codes at each slip, where the error passes the TDC's range. Those codes restart the saturated run, and the window rule passes one count of error, so neither of them sees a slip that stays alone for a window. The saturated share does: 224 saturated codes in one slip window drop lock. Counted from the edge where the code saturates, the drop comes within 224 cycles, or within 447 when too little of the window is left, 3.6 us in all. The wrap rule acts at the next edge when the code jumps straight from one end to the other. Near half a reference period the TDC reads the falling edge of ref_clk, so its code runs back through the thresholds there, and a slip shows as a direct jump only when the error moves more than about 50 ps in a cycle. The logic bench drops lock in every step of 8 to 20 MHz, before the first slip or at most 0.9 us after it (doc/logic_bench.md). We state a loss-of-lock detection time of 3.6 us from the first slip for the datasheet.

The slip windows run back to back from the edge that enters track, and each starts from the count read at the end of the one before. The synchroniser can read the count one early or late in lock, so a window of 255 or 257 is not a slip, and the next window makes up that reading. A slip is seen at the end of the window that holds it (or the next one when the slip straddles two windows), at most 512 cycles after it. The saturated run raises the loss at its 256th code.

We dropped the earlier rule of 16 saturated codes in 32 cycles. At ff (fine step 0.59 MHz, TDC step 7 ps) a DCO step of +2 MHz in track holds the code saturated for about 100 cycles before the integrator catches up, and the loop does not slip until the step nears 9 MHz, so that rule lost lock on a step that the loop follows.

A loss clears lock and stays set until the loop is disabled. It also sets the loss flag in the status register. In acquire a failed activity check restarts the quiet count, and it has priority over the step into track, so a code frozen at plus or minus 1 by a stopped divider cannot reach track. The 32-cycle check periods are aligned to the enable, so a quiet run of 32 always contains one check.

## Modulator

The DCO integrates the fine count, so a plain first-order modulator leaves the DCO's phase at each reference edge on a grid of whole fine units (1.35 ps at tt). The grid turns with the word's fraction, and the bang-bang loop's small-signal gain then depends on where the lock point's fraction puts it: a plateau with no roll-off at half a unit, 5.4 MHz at 0.055 at ss (doc/failures/model.md). The modulator now rounds the phase up or down at random, with the probability of its fraction, so that the detector's small-signal gain is the same at every fraction. Within a few thousandths of a unit of a whole code the grid hardly turns, and there only the DCO's own noise moves the phase off it (loop model note, Results).

At each enabled edge, with r the word's fraction and D the low 12 bits of the LFSR:
- the accumulator takes (A + r) mod 4096 as before, with the carry c;
- the rounding sum is A + r + D, and its bits 13:12 give m = c + q, where q is this edge's rounding bit;
- the count is the word's integer part + m - q', where q' is the last edge's rounding bit, clamped to 0 to 32.

The count therefore lies from one below to two above the integer part, and from the loop enable on, the summed count differs from the summed word by at most one unit either way. The clamp only acts with the word at 0 or 32 units. The LFSR is x^31 + x^3 + 1, stepped twelve places an edge by an XOR of the register with itself shifted by three, so every edge takes twelve new bits. It restarts from DitherSeed whenever the loop is disabled, so each acquisition repeats the same sequence and the model can start from it. The count is formed as (B + A + D - 4096 R) + Kp·e_f shifted down by 12, with everything but the P term from registers, which gives the same count as the three steps above (an assertion in sigma_delta compares the two at every edge). The LFSR itself is register to register.

## Coarse handover, slew rule and run boost

In track, at an edge where the integrator's integer part (from its register, before the edge) is at most 4, the coarse code steps down by one and HandoverUnits (14.5 units) is added to the integrator. At 28 or more the coarse code steps up and the same amount is subtracted. Coarse 0 never steps down and coarse 63 never steps up. The shift enters the P+I word of the same edge, so coarse and fine move together and the DCO sees no one-cycle excursion. The acquire gains then hold for the next HandoverHold (16) edges. On the coarse bank with its wire loads the coarse step at the lock code is 14.46, 14.46 and 14.18 fine units at tt, ss and ff (tuning bench, commit 91f7623), within 0.32 units of the shift.

After a step the handover is blocked until RearmCycles (64) consecutive edges have seen abs(code) <= RearmCode (1), counted from the edge after the step. The next step can come at the 65th edge after a step at the earliest. A shift that misses the true coarse step by several units (bit weights off by 0.1 LSB at a carry such as 31 to 32) leaves the integrator near a threshold, and without the wait the loop would step again while still settling, back and forth. The block is cleared whenever the handover is disarmed (loop disabled, out of track, handover off or loop hold).

A step against the direction of the last one needs the integrator further out. After a step up, the next step down comes at an integer part of at most ReverseLow (2) instead of 4, and after a step down the next step up comes at ReverseHigh (30) or more. Steps in the same direction keep 4 and 28. A carry that differs from HandoverUnits settles that much nearer the opposite threshold. With bit 5 heavy and bits 0 to 4 light by 0.1 LSB each, the 31 to 32 carry is about 23.4 units at tt, so a step up at 28 settles near 4.6 units, and with the single threshold the loop stepped back to 31 and then up again, over and over. The reverse thresholds hold a carry that is up to 10.5 units larger than the shift (28 - 14.5 - 3) and then step on in the same direction as the drift goes on. The last direction is cleared whenever the handover is disarmed, like the re-arm block.

In track, an edge whose code has abs(code) >= SlewCode (5) uses the acquire Kp and Ki for that edge only. The rule follows the code that enters the filter, so it is off when the loop is held.

In track, an edge whose code ends a run of BoostRun (32) codes of one sign takes its integrator step shifted left by BoostShift (1), and the boost lasts until the sign changes. It applies to codes with abs(code) <= BoostCode (1). While a handover settles (from the step until the re-arm), larger codes are boosted from their first code and shifted by SettleShift (3). Both take whichever gains the edge uses. The settling boost waits for no run, because a carry error held saturated for the 32 codes of a run left the loop with two cycles of latency ringing between -7 and +9 until the saturated share dropped lock (Logic design failures, Handover carry with the whole-cycle fine path). The P term and the word are unchanged, so the small-signal gains stay as the model set them. lock_detect gives the boost for a positive and for a negative code from its registers, and the filter takes the one of the code's sign. The track integrator follows at most 1 LSB a cycle at abs(code) <= 1, which is 2 units in 8192 cycles, and 2 LSB a cycle with the boost. A drift of 2 units in 2000 cycles (4.1 LSB a cycle) therefore pushes the code out to 5, where the slew rule catches it without a loss. A boost of eight held that drift within ±1, but a reference tone near 0.5 MHz asks the integrator for a similar rate (3.9 LSB a cycle at 2 ps and tt) in runs longer than 32 codes, and x8 peaked the model's jitter transfer by up to 7 dB there (loop model failures, Run boost peaked mid-size reference tones). The logic bench's ramp_2_units case is therefore a listed miss. After a carry that misses the shift by about 9 units, the boost on the acquire gains (128 LSB a code unit) settles the residual before the 256 saturated codes that would end in a loss. Outside that settling, larger codes keep their step, because a boost at every code gave 6.7 dB of peaking in the model's transfer for a reference wander of one TDC step (6.9 ps at tt, 0.5 MHz). The run is counted by the same counter that holds acquire on a one-sided run, and the boost is off with gain select 1 or 2.

The run of 32 keeps the boost out of the small-signal transfer. A boost after 16 codes also held the ramp, but runs of 16 are common while the P term alone holds a small offset, and the model's peaking rose from 0.68 to 1.85 dB at tt and above 1.5 dB at every corner. With 32 codes the model's jitter, bandwidth and peaking at tt and ff are exactly those without the boost, and at ss the bandwidth moved from 4.82 to 4.54 MHz (see the logic bench note). A run of 48 or 64 let the model's ramp reach a code of 3.

HandoverUnits is still a single value for every transition. The second review's case 1 (a mismatched major carry at 31/32) asks for each transition's shift from the simulated bit weights, which is not built. The reverse thresholds and the run boost let the loop settle such a carry in track instead, at the cost of a phase excursion of a few hundred ps while it does (see the logic bench note).

## Duty-cycle trim

dcc_trim drives the corrector's code dcc_trim[5:0] from its comparator output duty_hi. The code is offset binary with 32 at the centre, and a higher code gives a larger duty at the serializer clock pin, by about 0.3 to 0.5 % a code. duty_hi is high when that duty is above 50 %. It is asynchronous to ref_clk, so it passes through two flops, and nothing reads it before lock. The detector may therefore be unknown until the PLL has locked.

At the first edge with lock high and manual trim off, the search sets code 32. Each trial takes DccSettle (8) cycles. The trial code is set at one edge and reaches the pin register at the next, and the synchronised duty_hi is read eight edges after the first. A high duty_hi clears the trial bit, and the next bit down is set at that same edge. Bits 5 to 0 take 48 cycles, so the code at the pin is final at the 50th edge after lock rises (0.4 us). The search ends on the highest code whose duty reads below the detector's threshold, which is within one code of the code nearest 50 % while the detector's offset stays under half a code.

The decision reads duty_hi as the first flop took it two edges earlier, five cycles after the pin moved. The detector must therefore settle within 40 ns of a trim step, less the flop's setup time. The corrector's detector is expected to settle within about 20 ns, and dcc_trim_tb passes with one that settles in 36 ns.

In lock the trim is refreshed every DccRefresh (4096) cycles, 32.8 us. At the end of each refresh period duty_hi is sampled VoteSamples (5) times, VoteSpacing (8) cycles apart, and the refresh decides down when most samples are high and up otherwise. The code moves by one only when two decisions in a row agree:
- a decision is kept in two registers (one waits, and its direction), and the code holds;
- the next refresh moves the code if it decides the same way, and clears the waiting decision;
- if it decides the other way, the code holds and its decision waits instead.

A detector whose decision flips from one refresh to the next, as one sitting on its threshold at the searched code would, therefore leaves the code alone. A detector that reads one way at code c and the other way at c + 1 still moves the code between the two, but one step every two refresh periods (65.5 us) at most, a square wave near 7.6 kHz. Before this dead band the code toggled at every refresh. The trim can follow one code every two refreshes, about 5 % of duty a millisecond at tt, which is still far above any temperature drift. The first step comes two refreshes after the search, and a search clears the waiting decision.

The wander at the pin follows from the trim step near code 32 in the corrector note (section Results). At 4 GHz a duty step moves the pin's high time by the step times 250 ps, and the trimmed stage moves the rising edge earlier and the falling edge later by about the same amount, so each edge moves by half of that.

| Corner | Trim step (% of duty) | High time step (ps) | Each edge (ps, peak to peak) |
|---|---|---|---|
| tt | 0.33 | 0.83 | 0.41 |
| ss | 0.63 | 1.58 | 0.79 |
| ff | 0.24 | 0.60 | 0.30 |

These are the worst case, a detector with no noise whose threshold falls between two codes. The square wave's fundamental lies below the 10 kHz start of the jitter band, and its harmonics above it carry about 0.44 of its rms, an estimated 0.09 ps rms an edge at tt and 0.17 ps at ss. This is computed, not simulated, and the model's jitter figure does not include it.

The code clamps at 0 and 63. When a step that two agreeing decisions call for would take it past either end, the code stays and dcc_limit is set. The next step back clears the flag, and so does the start of a search. A set dcc_limit therefore means that two refreshes in a row found the corrector out of range.

Out of lock the code and dcc_limit hold, and the next lock starts a new search from 32. A relock searches from 32 as well. The relock after a loss spends about 75 us in the band search, so the 0.41 us of the trim search adds little to it, the duty may have moved while the loop was out of lock, and a search from the held code would still take its six trials. Manual trim (register 7, bit 6) puts register 7's code on the pin at the next edge and stops the search, which keeps its own code. Clearing the bit while in lock starts a new search. The pin register is loaded in both modes, so the trim lines never see the mode switch as a glitch.

## Ready flag

A transmitter must wait for ready, not for lock, before it uses the serializer clock. Lock rises before the trim has run, and during the search the pin visits codes 16 and 48, which the corrector sweep puts at 39.3 and 60.8 % duty at ss.

ready rises one edge after the pin register has taken the search's last code, so the corrector has run on that code for a whole reference cycle by then. With the defaults that is 51 reference cycles (6 x DccSettle + 3) after the edge at which lock rises, 0.408 us. After a cold start, with lock near 80 us, ready comes about 80.5 us after the reset release. In track ready stays high through the trim's steps, which are one code each.

ready falls at the same edge as lock, whatever clears lock (a loss, a restart strobe, the loop disabled), and stays low until the search after the next lock has ended. To do that it is registered from the next state of lock's own register, which lock_detect gives as lock_next_o, and the flop sits on the free ref_clk, because the trim's decision gate is closed at that edge. Leaving manual trim while in lock starts a search, and ready falls at the edge where the pin leaves the manual code.

In manual trim ready follows lock, since the code at the pin is the one that was written. It stays high at the edge where the pin register takes a new manual code, so unlike the search's last code, a written code has not had a cycle at the pin when ready is first seen with it. dcc_trim asserts that ready is never high without lock or during the search. lock_detect registers lock from the same lock_next_o, so the two cannot differ.

The ready flag and the waiting decision of the dead band cost three flip-flops. `make rtl-synth` on commit 6ff93c5, with the whole-cycle fine path, counted 409 flip-flops among 2906 generic cells, against 406 and 2864 on commit 8df9227 without them (425 against 422 on the earlier fine path). The two of the dead band sit behind the trim's decision gate and load only at a refresh or a search's start.

## Registers

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | control | read, write | ControlReset | 0 manual mode, 1 restart strobe (reads 0), 2 loop hold (filter code forced to 0, no handover), 3 handover off, 4 slew rule off, 5 to 7 read 0 |
| 1 | coarse override | read, write | CoarsePreset | [5:0] coarse code for manual mode |
| 2 | fine override | read, write | IntegPreset[17:10] | integrator preset for manual mode in 6.2 fine units, writes above 0x80 (32 units) clamp to 0x80 |
| 3 | gain select | read, write | 0 | [1:0]: 0 and 3 automatic, 1 acquire gains always, 2 track gains always; 1 and 2 turn off the slew rule, the run boost and the hold after a handover |
| 4 | status | read, write 1 to clear bit 4 | loss flag 0 | 7 lock, 6 ready, 5 cal_fail, 4 loss flag (set by any loss of lock in track, held until a write with bit 4 set), 3 track, [2:0] sequencer state |
| 5 | coarse read-back | read | | [5:0] coarse output |
| 6 | fine read-back | read | | integrator [17:10], 6.2 fine units |
| 7 | DCC trim | read, write | DccTrimReset, manual trim off | [5:0] manual trim code when written, the dcc_trim output when read; 6 manual trim; 7 dcc_limit (read only) |

The ready bit sits next to lock, so track moved to bit 3 and the state field has three bits, which hold every sequencer state (Failed is 6). Writes to addresses 5 and 6 are ignored, a write to address 4 acts on the loss flag only, and a write to address 7 leaves bit 7 alone. Note that address 7 does not read back the manual code in automatic trim, because it reads the code at the pin. A loss at the same edge as the clearing write leaves the flag set. The registers are reset by the synchronised reset. In manual mode the integrator preset is the fine override in its upper eight bits with IntegPreset[9:0] below them, so a wrapper can start from any 6.12 value while the register keeps eight bits.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| ControlReset | 8'h00 | control register at reset, bit 0 selects manual mode |
| CoarsePreset | 32 | coarse override at reset, and the coarse register's reset value |
| IntegPreset | 16 << 12 (16.0 units) | manual integrator preset, 6 integer and 12 fractional bits |
| DccTrimReset | 32 | DCC trim at reset, and register 7's manual code |
| DccSettle | 8 | cycles from a trim trial to its decision |
| DccRefresh | 4096 | cycles between trim refreshes in lock, a step needs two |
| BiasWaitCycles | 256 | bias wait, cycles |
| DivResetCycles | 4 | edges that div_rst stays high in the restart |
| AcquireTimeout | 4000 | cycles from the loop enable without lock before a failure |
| Window5 to Window1 | 1024 | count windows of bits 5 to 1, cycles |
| Window0 | 2048 | count window of bit 0 and of the neighbour, cycles |
| CountUnits | 11469 (2.8 units) | 6.12 fine units a count of the 2048-cycle window |
| KpAcquire, KiAcquire | 1152, 16 | acquire gains, LSB of 2^-12 fine unit a code unit |
| KpTrack, KiTrack | 192, 1 | track gains, set by the loop model for bandwidth and peaking (see the model note) |
| SlewCode | 5 | abs(code) that takes the acquire gains in track |
| BoostShift | 1 | left shift of the integrator step on a one-sided run in track |
| SettleShift | 3 | left shift of the integrator step at abs(code) > 1 while a handover settles |
| HandoverUnits | 59392 (14.5 units) | integrator shift of a coarse step, 6.12 |
| HandoverHold | 16 | acquire-gain edges after a handover |
| AcquireCycles | 32 | quiet cycles before track |
| LockCycles | 64 | further quiet cycles before lock |
| OneSidedRun | 16 | codes of one sign that restart the count to track, in acquire |

The module parameters below the top keep their defaults:

| Module | Parameter | Default | Meaning |
|---|---|---|---|
| band_search | SettleCycles | 32 | wait after each coarse change, cycles |
| band_search | PresetLow, PresetHigh | 4, 28 | preset clamp, fine units |
| coarse_handover | LowUnits, HighUnits | 4, 28 | integer parts that step down and up |
| coarse_handover | ReverseLow, ReverseHigh | 2, 30 | integer parts that step down right after a step up, and up right after a step down |
| coarse_handover | RearmCycles | 64 | consecutive quiet edges after a step before the next |
| coarse_handover | RearmCode | 1 | largest abs(code) counted as quiet by the re-arm |
| lock_detect | BoostRun | 32 | codes of one sign in a row that start the integrator boost in track |
| loop_filter | BoostCode | 1 | largest abs(code) boosted while no handover settles |
| sigma_delta | DitherSeed | 1597334677 | LFSR state at the loop enable, nonzero |
| lock_detect | SlipWindow | 256 | div_clk count window in track, cycles |
| lock_detect | SlipTolerance | 1 | count error of a window that is not a slip |
| lock_detect | SaturatedRun | 256 | consecutive saturated codes for a loss |
| lock_detect | SaturatedShare | 224 | saturated codes in one slip window for a loss |
| lock_detect | ActivityCycles, ActivityTolerance | 32, 4 | div_clk activity check period and tolerance, counts |
| sequencer | SearchTries | 3 | failures in a row before Failed |
| dcc_trim | VoteSamples | 5 | duty_hi samples at the end of each refresh, odd |
| dcc_trim | VoteSpacing | 8 | cycles between those samples, a power of two |

## Arithmetic

The filter word, the integrator and the preset are unsigned with 6 integer and 12 fractional bits, so one LSB is 1/4096 of a fine unit and 32 units are 131072 LSB. In the list below, X[k-1] is a register's content before rising edge k and X[k] its content after it. Every step is exactly as written, in this order.

1. Capture. At edge k-1 the capture register takes tdc_q of the comparison at edge k-2 (cleared in reset). The edge k therefore works on a comparison two edges back.
2. Decode. n is the number of ones in the capture register and e = 2n - 7, from -7 to +9. The filter takes e_f = 0 when the loop is held and e_f = e otherwise. lock_detect takes e.
3. Handover decision, from registers. Enabled is loop enabled, track flag, handover on and no hold, and armed is enabled with the re-arm block G[k-1] clear. The low threshold is 2 when the last step was up (Lu[k-1]) and 4 otherwise, and the high threshold is 30 when the last step was down (Ld[k-1]) and 28 otherwise. With u = I[k-1] >> 12, down = armed and u <= low and coarse[k-1] != 0, up = armed and u >= high and coarse[k-1] != 63. The shift S is +59392 for down, -59392 for up and 0 otherwise.
4. Gain selection. In automatic gain select the acquire gains are used when the track flag is low, or the hold counter H[k-1] is not zero, or the slew rule is on and abs(e_f) >= 5. Otherwise the track gains are used. Gain select 1 always takes the acquire gains and 2 always the track gains. The boost b is set in automatic gain select when the track flag T[k-1] is set, S[k] >= 32 (step 12), that is when this edge's code is at least the 32nd of one sign in a row, and either abs(e_f) <= 1 or the re-arm block G[k-1] is set. It is also set, whatever the run, when G[k-1] is set and abs(e_f) > 1.
5. P+I sum and clamp. B = I[k-1] + S, and the word is v[k] = clamp(B + Kp·e_f), where clamp() limits to 0 to 131072. With the loop disabled v[k] = clamp(preset).
6. Integrator step and clamp. I[k] = clamp(B + Ki·e_f), or when b is set clamp(B + 2·Ki·e_f) at abs(e_f) <= 1 and clamp(B + 8·Ki·e_f) at larger codes, or clamp(preset) with the loop disabled. The word uses B before this edge's step.
7. Handover. At the same edge coarse[k] = coarse[k-1] - 1 for down and + 1 for up, H[k] = 16, G[k] = 1, U[k] = 0, Lu[k] = up and Ld[k] = down. Otherwise H[k] = H[k-1] - 1 if not zero. With G[k-1] set and no step, U[k] = 0 when abs(e) > 1, U[k] = 0 and G[k] = 0 when U[k-1] = 63, and U[k] = U[k-1] + 1 otherwise. Lu and Ld keep their values between steps. H, G, U, Lu and Ld are cleared whenever the handover is not enabled.
8. Modulator. With r = v[k] mod 4096 and D = Z[k-1] mod 4096, the low 12 bits of the LFSR, the carry is c = 1 when A[k-1] + r >= 4096, m = (A[k-1] + r + D) >> 12 and q = m - c. Then A[k] = (A[k-1] + r) mod 4096, R[k] = q, and Z[k] = (Z[k-1] >> 12) + (z << 19) with z = (Z[k-1] xor (Z[k-1] >> 3)) mod 4096. With the loop disabled A[k] = 0, R[k] = 0 and Z[k] = DitherSeed.
9. Fine count and thermometer. With the loop enabled f = (v[k] >> 12) + m - R[k-1], clamped to 0 to 32, and with it disabled f = v[k] >> 12. fine_d[i] = 1 for i < f.
10. Fine register. fine[k] = fine_d. It resets to the thermometer of 16 units, or of IntegPreset's integer part when ControlReset selects manual mode.
11. Preset. The preset is the manual preset {fine override, IntegPreset[9:0]} when the sequencer runs in manual mode. Otherwise it is the band search's preset, which is 16 units from reset, from each search's start and after a failed search.
12. Lock detection. C is the synchronised div_clk count before edge k, and differences of C are taken mod 4096. With the loop disabled, the quiet count Q, the period counter P, the saturated run N, the slip timer W, track T, lock L and loss X are all 0, and the snapshots Ca and Cs take C. With the loop enabled:
    - activity: inactive = (P[k-1] = 31) and C - Ca[k-1] outside 28 to 36; P[k] = (P[k-1] + 1) mod 32, and Ca[k] = C when P[k-1] = 31;
    - saturated run: N[k] = min(N[k-1] + 1, 256) when e is -7 or +9, else 0;
    - phase wrap: wrapped = (e = -7 and the last code was +9) or (e = +9 and the last code was -7), the last code being that of the edge before while the loop was enabled;
    - one-sided run: with s = (e > 0), S[k] = min(S[k-1] + 1, 32) when s = s[k-1], else 1 (S and s[k-1] are 0 with the loop disabled), and one-sided = (S[k] >= 16);
    - slip window: when T[k-1] = 0, W[k] = 0 and Cs[k] = C; otherwise slipped = (W[k-1] = 255) and C - Cs[k-1] outside 255 to 257, and at W[k-1] = 255 W[k] = 0 and Cs[k] = C, else W[k] = W[k-1] + 1;
    - saturated share: when T[k-1] = 0, M[k] = 0; otherwise h = M[k-1] + 1 when e is -7 or +9, else M[k-1], crowded = (h >= 224), and M[k] = 0 at W[k-1] = 255, else h;
    - loss event = T[k-1] and (inactive or slipped or wrapped or crowded or N[k] = 256);
    - if X[k-1] or the loss event: Q[k] = 0, L[k] = 0, X[k] = 1; else if abs(e) > 1 or inactive or (one-sided and T[k-1] = 0): Q[k] = 0; else if T[k-1] = 0: T[k] = 1 and Q[k] = 0 at Q[k-1] = 31, else Q[k] = Q[k-1] + 1; else if L[k-1] = 0: L[k] = 1 at Q[k-1] = 63, else Q[k] = Q[k-1] + 1.

The integrator's reset value is 0, but the loop is disabled through reset and the bias wait, so it holds the preset from the first edge after the synchroniser releases. Gains are per unit of the odd code, and a positive code (div_clk late, DCO slow) raises the integrator and the word. The model mirrors these steps bit for bit.

## Start-up timing

rst_n is synchronised by two flops, and the Reset state lasts one more edge. Counting the first rising edge after rst_n rises as edge 1, in the wrapper's manual mode:
- the bias wait starts at edge 3 and the restart at edge BiasWaitCycles + 3;
- div_rst falls at edge BiasWaitCycles + DivResetCycles + 3;
- the loop enable rises at edge BiasWaitCycles + DivResetCycles + 5, that is 265 with the defaults, and the first filter update is at the next edge.

In automatic mode the search starts at edge 259. The lock budget without the acquisition transient is listed below, in reference cycles, against the specification's 100 µs (12,500 cycles).

| Step | Cycles | Edge at its end |
|---|---|---|
| release, Reset and bias wait | 259 | 259 |
| band search with a neighbour count | 9442 | 9701 |
| restart to the loop enable | 7 | 9708 |
| quiet codes to track | 32 | 9740 |
| quiet codes to lock | 64 | 9804 (78.4 µs) |

A search that ends without a neighbour count is 2080 cycles shorter. bomrell_ctrl_tb runs the automatic start with a div_clk of exactly 125 MHz, where the bit 0 trial counts exactly 2048, and codes alternating +1 and -1: the loop enable rises at edge 7628 and lock comes at edge 7724 (61.8 µs). The 2696 cycles left of the budget after edge 9804 are for the acquisition itself, which the logic bench and the model measure.

## Cosimulation in ngspice

The wrapper bomrell_cosim (tb/cosim/bomrell_cosim.sv, timescale 1 ps) packs the ports of bomrell_ctrl into one input and three outputs and sets ControlReset to manual mode. Its parameters CoarsePreset, IntegPreset, BiasWaitCycles (default 256) and DivResetCycles (default 4) are passed through. The register port is tied off. duty_hi is tied low and dcc_trim is not brought out, because the loop's transistor run holds the corrector's trim at code 32. ready and bias_settle go out in spare bits of dstate, so the vectors keep their widths. The loop bench starts in lock and holds the bias block's settle switch open from a source of its own, so it leaves bias_settle unconnected. The Icarus shim of d_cosim moves at most 32 bits a port, so the outputs are split. Inputs come first and outputs next, each in declaration order, and within a port the first pin of the d_cosim vector is the most significant bit.

| d_cosim pins | Port | Bits, first pin first |
|---|---|---|
| inputs 1 to 11 | din[10:0] | div_clk, rst_n, ref_clk, tdc_q[7] ... tdc_q[0] |
| outputs 1 to 32 | dfine[31:0] | fine[31] ... fine[0] |
| outputs 33 to 64 | dstatus[31:0] | lock, div_rst, dbg_track, dbg_code[4:0], coarse[5:0], dbg_integ[17:0] |
| outputs 65 to 72 | dstate[7:0] | cal_fail, loop_enable, ready, bias_settle, dbg_state[3:0] |

`make cosim` compiles the wrapper and the RTL with `iverilog -g2012` into build/cosim/bomrell_cosim.vvp and writes build/cosim/bomrell_cosim.mod, which holds a single line:

```
.model bomrell_cosim d_cosim simulation="ivlng" delay=1p sim_args=["<absolute path>/build/cosim/bomrell_cosim.vvp"]
```

The .vvp path is absolute because libvvp opens it relative to the working directory of ngspice. ngspice resolves a relative `.include` against the folder of the deck and does not expand environment variables in a netlist, so a deck in benches/ uses `.include ../build/cosim/bomrell_cosim.mod` and a deck written into a run folder carries the expanded path. The d_cosim output delay defaults to 1 ns, so the model sets it to 1 ps.

benches/cosim_smoke.sp (`make cosim-smoke`) drives ref_clk and div_clk from pulse sources through 50 Ω into 20 fF, with 50 ps edges crossing mid-rail at 4 ns + k·8 ns and 1 ns + k·8 ns. rst_n is released at 50 ns and tdc_q is held at 8'hFF (code +9, acquire throughout). The outputs come back through dac_bridge (20 ps edges) and are summed into analog nodes. The deck checks the Icarus testbench's values (bomrell_cosim_tb) and prints `cosim_smoke failures=N`. It runs in about 12 s.

| Figure | Expected | ngspice |
|---|---|---|
| state at 1 µs, div_rst | 1 (bias wait), high | 1, high |
| loop enable rise | 2164 ns (edge 265) | 2164.02 ns |
| integrator at 4 µs | 65536 + 144·229 = 98512 | 98512 |
| integrator at 5 µs | 65536 + 144·354 = 116512 | 116512 |
| integrator at 6 µs | clamped, 131072 | 131072 |
| fine count at 4, 5, 6 µs | 26, 30, 32 | 26, 30, 32 |
| state at 6 µs, coarse | 4 (acquire), 32 | 4, 32 |

## Tests

`make rtl-test` (rtl/rtl.mk) builds every testbench in tb/ with Icarus Verilog 13 and runs it. A bench prints PASS and FAIL lines and ends with $fatal on a failure. The target fails on a non-zero exit, a FAIL line or an assertion message (ERROR). Every bench below passed in the run of `make rtl-test` at this commit.

| Testbench | Checks |
|---|---|
| tdc_decode_tb | the nine thermometer codes give -7 to +9 and their count of ones, and three bubbles give the code and the count of their ones |
| thermometer_tb | counts 0, 1, 31 and 32, then every other count |
| loop_filter_tb | integrator slope for held codes in both settings, exactly Ki·code LSB a cycle; P term exactly Kp·code; sign; preset with a fraction; clamps at 0 and 32 units; with the boost, twice the step at codes +1 and -1, also while a step settles, and eight times at -3, +9 and -7 while a step settles, in both settings, the plain step at -3 and +9 outside the settling, and the same P term throughout; each of the nine codes gives its own sum on the integrator of the moment under the slew rule, in the word and in base plus P term; hold gives the integrator as the sum, a P term of 0, and keeps the integrator |
| sigma_delta_tb | over 4096 cycles at six inputs from 1.0 to 31.0 units, the summed count less the summed input (the DCO's phase error) spreads less than two units, and the count stays from one below to two above the integer part; a half-unit input leaves four phase values, where the plain first-order loop leaves two; the same count sequence after every enable; the count clamped to 32 at 32.0 units and to 0 at 0; integer part when disabled |
| div_counter_tb | at div_clk periods of 8.0, 7.937, 8.191, 3.1 and 29 ns over 3000 cycles, the synchronised count never steps back, steps by at most the edges of one period plus one, and trails the true count by at most the two-flop latency; a stopped div_clk holds the count; the Gray copy moves one bit an edge (assertion) |
| band_search_tb | a behavioural DCO of 10.08 MHz a code, locking at coarse 36.0 to 37.0 in tenths and at 16.4, 51.7, 0.3 and 62.8, from random window phases: the kept code lies within half a step plus 2 MHz of 4.0 GHz, the preset equals 16 units + (2048 - N) x 2.8 units for the kept code's count N (floor or ceiling), the search takes 9442 cycles, or 7362 when no neighbour is counted; the neighbour below a fast trial and above a slow one, with the trial kept and the preset from the trial's count; the neighbour kept with the preset from its own count, below a trial 4 counts fast (lock at 36.3) and above one 4 counts slow (37.7); no neighbour and 7362 cycles when trial 37 counts exactly 2048; code 63 at -4 MHz kept and in reach; code 63 at -40 MHz, code 0 at +40 MHz and a stopped div_clk fail; a second start restarts |
| lock_detect_tb | track at the 32nd and lock at the 96th quiet edge; at a div_clk of exactly 125 MHz, 16 saturated codes in 32 cycles, a run of 120, 191 codes to the end of a window and 150 codes in each of four windows keep lock, a run of -7 across two windows loses it at its 256th code, and two runs of +9 in one window at the window's 224th saturated code; +9 then -7 loses lock at the second code, -7 then +9 at the first +9, and +9, a quiet code and -7 keep it; 300 codes of +7 and -5 are not saturated; a one-period pause of div_clk (255 counts in a window) keeps lock, a two-period pause (254) loses it within 256 cycles, and a div_clk 1.2% fast loses it within 512; the first window ends 256 edges after the track flag; 300 saturated codes in acquire raise no loss; a stopped div_clk loses lock within 34 cycles in track and never reaches track from a frozen +1 in acquire; div_clk 10% fast locks and is lost at the end of the first window, 20% fast never reaches track; the boost run at the 32nd code of one sign (+1 and -7), cleared by a code of the other sign |
| coarse_handover_tb | with the filter: integer parts 5 and 27 do not step, 4 and 28 do, with the coarse code and the integrator (shift plus this edge's step) moving at the same edge and the shift in the same edge's word; no step at coarse 0 or 63 or when disarmed; acquire gains for exactly 16 edges after a step; with the integrator reloaded past a threshold right after a step, the next step comes 65 edges later (down then down, up then up, and up then down from an integer part of 2), a code of +3 restarts the 64-edge count, and one disarmed edge clears the wait and the last direction; after a step up integer parts 4 and 3 hold and 2 steps down, after a step down 28 and 29 hold and 30 steps up, and a step in the same direction keeps 4 and 28, with the settling flag set by each step and cleared by the re-arm; slew rule at +5, -5, -7 and not at +3 or -3, off by its input |
| dcc_trim_tb | with duty_hi unknown for 300 cycles before lock the outputs stay known and the code holds its reset value; the trials at the pin (32, 16, 24, 28, 26, 27, 26) and the decision 49 edges after lock; ready 51 edges after lock in every search, and low at the edge where lock falls; 100 searches with d0 from 44 to 56 % in steps of 0.5 %, at 0.3 and 0.5 % a code and detector offsets of +0.15 and -0.15 %, each on the expected code and within one code of the best; a detector that settles in 36 ns; in lock, a 2 % step followed by five single steps exactly 8192 cycles apart with ready held, then a dither within 0.30 % of 50 %, and a 2 % ramp over 500 us within 0.39 % of 50 %; the vote, where three high samples of five decide down and two decide up, each held for two refreshes and moving the code at the second; decisions alternating over eight refreshes holding the code, a decision against the last one holding it, and a steady decision moving it at every second refresh; the clamps at 63 and 0, with dcc_limit set after the second refresh, held, and cleared by the step back and by a new search; the code held and ready low when lock falls in the third trial and in lock, and a new search from 32 after each relock; manual trim at the next edge, held over two refreshes with ready, ready falling and rising with lock in manual trim, and a new search when it is cleared, with ready low until it ends; no edge with ready and not lock or with ready in a search; asynchronous reset |
| regs_tb | reset values from parameters set away from the defaults; read-only registers ignore writes; the loss flag is held after a one-cycle loss, kept by a write of 0 to bit 4, cleared by a write of 1, and set when a loss meets the clearing write; field widths and the fine clamp; status bit 6 reads ready and bit 3 track; register 7 reads the pin code, the manual trim bit and dcc_limit, and ignores writes to bit 7; the restart strobe is one cycle and reads back 0; a write touches its own register only |
| sequencer_tb | bias_settle high in reset and on the last edge of the bias wait and low from the search on, also after a loss and a restart strobe; search 257 edges after release; div_rst high 4 edges in the restart and the loop enabled 2 edges after it falls; timeout exactly 4000 cycles after the enable, in acquire and in track without lock; three failures set cal_fail and hold it; a lock clears the count; the restart strobe from Failed; a loss in track starts a search; manual mode skips the search, times out into an automatic search and restarts in manual on the strobe |
| bomrell_ctrl_tb | reset test (no x or z on any output after every ref_clk edge, including an asynchronous reset mid-run); ramp and clamp at code +9; div_rst timing; codes frozen for two cycles; a code step at one comparison leaves fine at the next rising edge and reaches it at the second; sign; track and lock; automatic start to lock with the edge counts above (search without a neighbour count), bias_settle falling at the edge that starts the search; the trim search after that lock, with the duty crossing 50 % between codes 20 and 21, ends on 20 at the pin and in register 7, with ready 51 edges after lock and never without it; manual mode and a restart through the register port with ready low, and manual trim code 23 through register 7 |
| bomrell_cosim_tb | the wrapper's bias wait, loop enable edge and the smoke deck's reference values |

The top also checks the latency on every enabled edge with an assertion: the fine count after a rising edge must equal the count rebuilt from tdc_q as it stood at the edge before, the integrator, the shift and the modulator's accumulator, LFSR and rounding bit before the edge. The rebuild takes tdc_q from the localparam Latency, which tests/test_model_rtl.py compares with the model's latency. A scratch copy of the RTL with one extra register ahead of the capture (built in /tmp, not kept) made this assertion fire 72 times in bomrell_ctrl_tb and failed that bench's own latency and quiet-count checks.

`make rtl-synth` runs `read_slang` and `synth` in yosys with bomrell_ctrl as the top, without the kit's define, so the clock gates pass the clock (Logic flow, Clock gates). The run at commit 126bca7 reported no warning from the read, and 406 flip-flops among 2864 generic cells before mapping to the kit's cells. The earlier fine path, which worked out the filter and modulator for each of the nine codes in three copies of the capture, took 422 flip-flops and 7364 cells. Timing of the fine path is left to the flow script.
