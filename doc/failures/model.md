# Loop model design failures

## Track gains too fast for the bandwidth row

Seen in the model run on the schematic block figures with the first track gains (`python3 model/loop_model.py tests/cases/model_blocks_CORNER.json` at tt, ss and ff, Kp 384 and Ki 8 in track): the 0.5 ps probe gave a bandwidth of 4.1 to 7.7 MHz at tt, 4.3 to 9.7 MHz at ss and 3.9 to 6.4 MHz at ff over the fractions of the lock point's fine code, against the specification's 1 to 5 MHz.

Cause: in lock the TDC gives only codes -1 and +1, so the detector's gain is set by the spread of the phase error, which is mostly the modulator's dither. At half a unit the modulator toggles every cycle and its dither is smallest, so the loop gain and the bandwidth are largest there. The spread scales with the fine step, so the bandwidth moves less over the corners than over the fraction.

Fix: track gains of Kp 192 (3/64 unit a code unit) and Ki 1 (1/4096), chosen from a sweep of Kp 160 to 384 and Ki 1 to 8 at every corner. Halving Kp alone left the damping low, because the damping goes as Kp over the square root of Ki. With Kp 192 and Ki 1 the model gives 1.8 to 3.2 MHz and at most 1.07 dB at every corner (see the loop model note). The values belong to the logic's parameters and stand as a proposal until the RTL takes them, and until then the model runs with the RTL's own defaults and misses the row.

## Slew rule short of a 2 MHz step under the first loss rule

Seen in the model's step sweep with the first loss rule (16 saturated codes in 32 cycles) and SlewCode 5: track followed steps of only 1.41, 1.56 and 1.17 MHz at tt, ss and ff before that rule fired. SlewCode 3 gave 1.48, 1.64 and 1.17 MHz.

Cause: at a saturated code the acquire P term is 7 × 9/32 of a unit, about 1.4 MHz at tt and 1.15 MHz at ff, so the rest of a 2 MHz step waits on the integrator. At Ki 1/256 that takes about 50 cycles, most of them at -7, while the phase runs outside the TDC's range of about ±15 ps at ff.

Fix: the logic's loss rule became a div_clk slip in a 256-cycle window or 256 saturated codes in a row. A saturated run during a step is then no loss, and with the agreed SlewCode 5 and acquire gains the model follows 3.75, 4.13 and 3.17 MHz. Under the old rule (and track gains of Kp 384 and Ki 8), acquire gains of Kp 2048 and Ki 32 would have followed 2.50, 2.81 and 2.11 MHz.

## Worst jitter missed by the first fractions

Seen in a scan of the noiseless run at tt over the fraction of the lock point's fine code: 0.63 ps at 0 but 0.69 ps at 0.005 and at 0.995, against 0.22 to 0.36 ps away from whole codes. The first set of fractions (0, 0.25, 0.5, 0.75) would have read the worst point 0.06 ps low.

Cause: near a whole code the word sits a P step either side of the integer, so the modulator carries on most cycles and then drops. The fine count then steps by one unit in an 8-cycle limit cycle, and the phase moves by a whole fine step's worth (1.39 ps at tt).

Fix: the jitter runs add fractions 0.005, 0.02, 0.98 and 0.995.

## Probe estimate biased by the DCO's noise

Seen in runs of the 0.5 ps probe at tt with the phase-noise curve moved to -105 and -125 dBc/Hz at 1 MHz (track Kp 192, Ki 1): 2.1 and 1.9 dB of peaking, against 1.2 dB at -115 dBc/Hz, with the low-frequency gains scattered by about 1 dB between neighbouring probe frequencies. The first model runs at the three corners read 1.31, 1.55 and 1.18 dB with the RTL's gains.

Cause: the transfer was read from the DCO's phase without its own noise. In band the loop cancels that noise, so the phase without it holds the loop's whole correction, which is large at low frequency (about 0.04 ps a 15 kHz bin at 1 MHz for -105 dBc/Hz, against the probe's 0.35 ps rms). Averaging the magnitudes over the seeds then biased every point upwards.

Fix: the transfer is read from the DCO's whole phase, noise included, and averaged over the seeds as a complex gain before its magnitude is taken. The same runs then read 0.7, 1.0 and 1.8 dB at -105, -115 and -125 dBc/Hz at tt, and the RTL's gains read 1.03, 1.27 and 0.88 dB at tt, ss and ff. The 1.8 dB at -125 dBc/Hz is not a bias but the quiet DCO's own behaviour, which the loop model note describes.

## Model bench stopped by the phase-noise drift check under the circuit fault

Seen in the fault check of the clean-clone CI run of commit a405671 (model on schematic block figures): with the fine code bus stuck (tests/faults/fine_bus_stuck.patch) the model bench gave bandwidths of 0.89 MHz at tt and 0.83 MHz at ff, but stopped at ss on "the frequency drifts -391 kHz over the kicks", so signoff counted an error there and no catch. A second fault tried in its place (every fine unit's MIM at a quarter of its area) stopped the same way at ss (-393 kHz, coarse 49), while the clean run at the lock code 51 drifted +45 kHz. The bound is 377 kHz over the 22.6 ns of kicks.

Cause (inferred from the runs below, not traced to a node): the kicks started at 20 ns, before the DCO had settled at every code. The start waits for the recovery of the closed coarse switches' nodes after the start-up, and codes 49 and 52 at ss close other bank bits than 51. The clean runs sat close to the bound as well (-272 kHz at tt and -325 kHz at ff, 72% and 86% of it).

Fix: the kicks start at 30 ns (16 ns since the bank's fix, see the last entry). Standalone runs of `phase_noise.measure` with the later start gave -185, +53 and -324 kHz at tt, ss and ff on the clean DCO, and -244 kHz for the stuck bus at ss (coarse 52). The total at 1 MHz moved from -124.7, -126.3 and -126.8 dBc/Hz to -124.72, -126.26 and -126.79 dBc/Hz, within the note's own rounding. The kicked run takes about a quarter longer (662 s at tt on a partly loaded machine). The drift at ff is not the banks' (it is the same at both starts) and stays at 86% of the bound; the start-up bench is to find its source (open item dco_bank_recovery).

## Model bench stopped when the -3 dB point left the probed range

Seen in a standalone model bench at tt on a copy with the fine code bus stuck (commit c1ab54d with tests/faults/fine_bus_stuck.patch, model on schematic block figures): the bench stopped with "the -3 dB point lies outside the probed frequencies", so the fault could not fail the bandwidth row.

Cause: with a quarter of the fine gain the lock point lies outside the fine range, and the transfer for a probe of one TDC step was already below -3 dB at the lowest probe (0.2 MHz). The reader raised for any point outside 0.2 to 40 MHz, which is right for a garbled transfer but stopped the whole bench for a loop that no longer tracks.

Fix: the model's probe sweeps read the transfer with `bandwidth_and_peaking(..., bounded=True)`, which gives the nearest probe frequency, a bound beyond the true bandwidth, and the side it lies on; the bench prints how many fractions did so (bandwidth_outside_probes and the like). The strict reader still raises. In the CI run of commit c617645 the fault's bandwidths read 0.89, 0.95 and 0.83 MHz, and every clean figure printed 0 outside the probes.

## Bandwidth and peaking followed the fraction of the lock point's fine code

Seen in `transfer()` runs at ss (block figures of tests/cases/model_blocks_ss.json, 0.5 ps probe, seeds 1 to 3, 8192 cycles, model) with the plain first-order modulator: 5.38 MHz at fraction 0.055, against the specification's 5 MHz, and at fraction 0.5 a gain of -3.1 to -4.4 dB from 4.5 to 40 MHz that never rolled off, so the reader took the start of a plateau for the bandwidth. Fraction 0 dipped to -7.8 dB near 8 MHz and came back to -1.7 dB at 29 MHz. The rows had probed fractions 0, 0.25, 0.5 and 0.75 only, and the ss bandwidth had read 4.82, 4.54 and 3.26 MHz in successive runs.

Cause: the DCO integrates the fine count, so with the plain modulator the DCO's phase at each reference edge lies on a grid of whole fine units (1.35 ps at tt, 1.51 ps at ss) that turns by the word's fraction every cycle. The track Kp of 192 LSB is 0.047 of a unit, well inside one grid step, so the bang-bang detector's gain is set by how the grid points fall around the TDC's centre threshold, which is a property of the fraction. At half a unit the phase takes two values half a unit apart and the gain is far too high. Near a whole code the grid turns slowly and the loop follows it as a low-frequency sawtooth.

Fix: the modulator rounds the phase up or down at random with the probability of its fraction (a 31-bit LFSR into a rounding sum beside the accumulator, loop logic note, Modulator). The probability that the phase lies above the threshold then rises linearly over one unit whatever the fraction, so the detector's gain is the same at every fraction. The same runs read 1.94, 1.99 and 1.95 MHz at fractions 0, 0.055 and 0.5, each rolling off to below -14 dB at 8.4 MHz. The probes now run on 104 fractions (steps of 0.01 and half and one Kp either side of a whole code), and the bandwidth reader fails a transfer that is not below -10 dB at four times its -3 dB point and above (loop model note, Figures). The track gains were kept, because the model meets the rows with them at every corner. At a whole code the grid does not turn at all, and the peaking there still depends on the DCO's noise (1.81 dB at tt with a white -125 dBc/Hz curve, 0.10 dB with the curve of the last CI run's fit, loop model note).

## Peaking of a probe of one TDC step

Seen in the model bench of the CI run of commit 4cf785c (model on schematic block figures): a probe of one TDC step read 2.37 dB of peaking at ff. It is not a row of the specification. The model runs on the block figures in tests/cases (dithered modulator, 104 fractions) read it at up to 1.90, 2.19 and 2.72 dB at tt, ss and ff.

Cause: in a run of 32 codes of one sign the run boost steps the integrator by 8 LSB at abs(code) = 1 but by 3 LSB at abs(code) = 3, so a slow reference wander of about one TDC step is integrated faster while it is small than while it is large.

Fixed later by the softer run boost (Run boost peaked mid-size reference tones). A scratch model run at ff (`transfer()` at fractions 0 and 0.05, seeds 1 to 3, model) that gave abs(code) = 3 in a boosted run at least the step of abs(code) = 1 (9 LSB) raised the peaking to 5.1 dB, so the step is not cheap to even out. A boost of four times would follow at most 4 LSB a cycle, short of the 4.1 LSB a cycle of the logic bench's two-unit ramp. The figure was listed in signoff/pending (step_probe_peaking).

## Run boost peaked mid-size reference tones

Seen in the design review's model runs (Design review, Review of the TDC, bias and release steps, G1) and in `python3 model/loop_model.py BLOCKS --workers 2 --set boost_shift=3` on commit d1475e5, with BLOCKS the block figures that the model bench printed at each corner on that commit. At tt a 2 ps sinusoidal reference phase peaked the jitter transfer by 7.04 dB (fraction 0.08), 2.5 ps by 5.20 dB, 4 ps by 3.77 dB, one TDC step (5.30 ps) by 3.55 dB and 1.5 ps by 2.67 dB, while the row's 0.5 ps probe read 0.61 dB. On the block figures printed at ss and ff the worst probe read 6.20 dB (2.5 ps) and 5.92 dB (2 ps). The row had judged 0.5 ps alone, so it passed.

Cause: the x8 run boost. A tone near 0.5 MHz holds the code at +1 or -1 for far more than 32 edges in each half period, so the boost acts on the small-signal transfer and multiplies the integral gain by eight, which leaves the loop underdamped. A 2 ps tone at 0.5 MHz asks the DCO for a frequency slope of about 3.9 LSB a cycle at tt, close to the 4.1 LSB a cycle of the logic bench's two-unit ramp that the boost was sized for, so no run length tells the two apart.

Fix: the run boost is x2 (BoostShift 1 in the logic, boost_shift in the model). The boost on larger codes while a handover settles keeps x8 as a parameter of its own (SettleShift, settle_shift), because with x2 there the logic bench's handover_carry case lost lock 2.1 us after the 31 to 32 step. The peaking row is now the worst over probes of 0.25 to 4 ps and one TDC step at every fraction (loop model note, Peaking over probe amplitudes). The model bench on commit d1475e5 then read 1.23, 1.15 and 0.96 dB at tt, ss and ff, each from the probe of one TDC step. The ramp of the logic bench's ramp_2_units case now reaches a code of 5 and stays in the bench as a listed miss.

No boost holds both. A scratch copy of the model on commit d1475e5 with the run boost as a multiplier instead of a shift was run on the block figures printed at tt (`transfer_grid()` at 8 fractions from 0 to 0.95, probes of 1.5 to 3 ps, seeds 1 to 3, and the ramp of tests/test_model_loop.py):

| Run boost | Largest abs(code) in the ramp | Worst peaking, 1.5 to 3 ps (dB) |
|---|---|---|
| x3 | 5 | 0.95 |
| x4 | 5 | 1.65 |
| x5 | 3 | 2.62 |
| x6 | 3 | 4.26 |
| x8 | 1 | 7.04 (whole grid, all probes) |

## Small probe read as peaking

Seen in the model bench at ff on commit 183d711 (`BOMRELL_THREADS=2 signoff sim signoff/bomrell.toml model --corner ff`): the peaking row read 1.61 dB, from the 0.25 ps probe at fraction 0, while every other probe read at most 0.96 dB. At ss the same probe read 1.34 dB at fraction 0.5, and one fraction (0.01) did not roll off, so its bandwidth printed as 40 MHz.

Cause: the estimate, not the loop. The transfer is read from three seeds' runs of 8192 cycles, and the DCO's noise and the dither leave an error in it that does not shrink with the probe, so relative to a 0.25 ps probe it is twice what it is for the 0.5 ps probe. The peaking is the largest gain over 104 fractions and 18 frequencies, so it finds the largest error. `transfer_grid()` on the bench's block figures at ff and fraction 0 read 1.61 dB with seeds 1 to 3, 0.13 dB with seeds 4 to 6, 0.00 dB with seeds 7 to 9 and 0.13 dB with seeds 1 to 12. The boost played no part (1.59 dB with boost_shift 0).

Fix: a probe below 0.5 ps averages (0.5/A)² times as many seeds, 12 for 0.25 ps (seeds 1 to 12), so that its error stays at the level of the 0.5 ps probe's. On commit d1475e5 the 0.25 ps probe read 0.53, 0.53 and 0.66 dB at tt, ss and ff, and every fraction rolled off.

## Model bench stopped at ss by the phase-noise drift check on the extracted core

Seen in the clean-clone CI run of commit 767040d (model bench at ss, drawn dco_core extracted): the phase-noise run at coarse 52 drifted -371 kHz over its kicks, past the bound of about 363 kHz for their 21.8 ns, and the bench stopped, so jitter, bandwidth, peaking and lock time have no figure at ss. tt and ff passed. Before the first kick (6 to 30 ns) the taps of that run fell by about 5 kHz a ns at ss, which accounts for about a third of the drift read over the kicks.

Cause, in two parts. The open coarse bits' bias nodes followed vt's fall at start-up on a 20 to 90 ns time constant, which moved the frequency by about 4 kHz a ns for the whole run (DCO design failures, coarse bank nodes). And the check read the drift from the phase fit's cubic, whose end lay on the stretch just after the last kicks: each 100 fC kick moves the swing by about a quarter, and between kicks 5 cycles apart the frequency wandered by up to 1 MHz while the swing relaxed (kicks of the run at ss below, read kick to kick), so the cubic's end slope was partly the kicks' own.

Attempt 1: standalone runs of `phase_noise.measure` on the CI run's extracted netlists with the kicks at 60 ns (and 90 ns at ss, not finished) passed the check at every corner, +139, -263 and -192 kHz at ss, tt and ff. But their totals at 1 MHz read -123.3, -118.7 and -116.0 dBc/Hz, 3 to 11 dB above the estimates of the 30 ns runs, and the cause was not found, so the start stays at 30 ns and the rows stay open at ss (signoff/pending, pn_drift). The fix is in the DCO: a stronger pull of the open bank nodes to vt, so that the oscillator settles before the kicks.

Attempt 2 (fix): the bank's open bits are now pulled to vt by an NMOS on the code pin, the kicks start at 16 ns instead of 30, and the drift check reads the frequency in two windows that no kick disturbs, the 1.5 ns run-in before the first kick and the last 2 ns of the run, which begin 3 ns after the last kick, against the same bound taken as a rate over the time between them; the cubic's figure is kept as fit_drift_hz. With the new bank and the kicks at 16 ns, but the run still ending 7 cycles after the last kick and the cubic still judged, a first model bench run at ss stopped at -389 kHz. With the end window added (`signoff sim signoff/bomrell.toml model --corner ss`, the tree of commit fc82056, drawn dco_core extracted, other blocks schematic), the bench ran to its end: -80 kHz from the run-in to the end window over about 29 ns, the cubic -190 kHz, and every model row met (jitter 0.73 ps, bandwidth 1.59 MHz, peaking 0.58 dB, lock time 80.8 us), in 24.1 CPU minutes. The CI run of commit 94afbfd met them at every corner (README). The kicks are still large enough to leave the swing relaxing when the next one comes, which may bias the sensitivities that they read; that is open as pn_kick_size.

## Run-in frequency read across the first kick's pulse

Seen in the clean-clone CI run of commit 8c649a3: the model bench at tt stopped on the phase-noise drift check, -605 kHz from the run-in to the end of the first kicked run against a bound of 255 kHz. The second kicked run read -24 kHz, and the first run's own cycles read 4000.53 to 4000.54 MHz over the whole run-in, against 4001.11 MHz for the run-in as a window.

Cause: the run-in window ended at the first kick, while the kick's current pulse starts 5 ps earlier. With the wired coarse bank and the filtered bias a rising crossing of the port fell within those 5 ps at tt, so the pulse's own charge moved it, and the straight-line fit of the window's crossings took it in.

Fix: the run-in now ends a quarter cycle before the first kick, the same margin that the phase fit leaves before every kick (benches/phase_noise.py, run_in_window). tests/test_phase_noise.py puts a crossing 2 ps before a kick whose pulse starts 5 ps early; the old window read 4003.05 MHz for 4000 MHz there and the new one reads it to 2 ppm.
