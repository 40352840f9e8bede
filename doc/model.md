# Loop model

The loop model (model/loop_model.py) runs the PLL one reference cycle at a time at 125 MHz. It takes the logic's arithmetic bit for bit from the Arithmetic section of the loop logic note, the TDC as its eight measured thresholds and the DCO as its measured fine and coarse steps. It sets the loop gains and gives the model rows of the specification: jitter, bandwidth, peaking and lock time. The cycle itself (parameters, DCO, TDC, logic and the loop) is in model/loop_core.py, which model/loop_model.py builds its figures on. The band search and the lock sequence are in model/band_search.py, which takes the cycle from loop_core, the jitter integration in model/jitter.py and the comparison with the loop bench in model/agreement.py.

## Equations

We write x[k] for div_clk's delay behind reference edge k, T = 8 ns and f0 = 4.0 GHz. The fine count n[k] that the fine register takes at edge k sets the DCO over [k, k+1]:

- f[k] = f16 + (coarse[k] - coarse_lock)·Δc + F(n[k]), with F(n) = (n - 16)·Kf, or the sum of the measured unit weights when they are given;
- x[k+1] = x[k] + T·(1 - f[k]/f0).

The TDC compares edge k with the nearest div_clk edge, so the error it sees is e[k] = x[k] + xn[k] - r[k], wrapped into ±T/2, where xn is the DCO's noise and r the reference's phase modulation. Its code is 2m - 7, with m the number of thresholds below e[k]. Beyond the end thresholds the code saturates at -7 and +9, and the thresholds are the measured ones, so the uneven saturation comes with them.

The code of edge k is captured at edge k+1, the logic takes it at edge k+2, and its count reaches the DCO over [k+2, k+3]. The loop therefore has two reference cycles of latency (latency in the model's parameters, the RTL's localparam Latency). A run that starts in the middle of a loop's life can hand the model the code already in the capture register (captured), as the loop bench does with the code of the comparison before the enable. Each edge runs the Arithmetic steps in order: the handover decision from registers, with the reverse thresholds after a step, the gain selection with the slew rule and the hold, the P+I word from the integrator before its step, the integrator step, twice as large on a one-sided run in track (run boost) and eight times at larger codes while a handover settles, both clamped to 0 to 32 units, the modulator on the word's 12-bit fraction with its dithered rounding and LFSR, the fine count, the coarse step with its hold and re-arm, and lock detection with the saturated run, the phase wrap, the saturated share and the slip window. The slip window reads a div_clk count of k + ceil(-x[k]/T), two cycles late as the synchroniser delivers it, and takes its differences mod 4096. A run that starts in lock starts the LFSR from a state drawn from its noise seed (the logic's own DitherSeed for a run without noise), so that the seeds also average the dither. The div_clk activity check is not modelled, because div_clk never stops in the model.

The DCO's output phase is x, linear between reference edges, plus its noise, on a grid of 8 points a reference cycle (1 GHz), so the band up to 100 MHz lies well inside the record.

## Noise sequence

The DCO's phase noise is fitted as L(f) = a/f² + b/f³ (white FM and flicker FM), by non-negative least squares on the relative error at the given offsets. The fractional frequency then has the one-sided spectrum S_y(f) = 2a/f0² + 2b/(f0²·f). Seeded white Gaussian noise (numpy's default_rng) is shaped to it in the frequency domain on the 1 GHz grid and integrated to time error. The white part gives sqrt(a·T)/f0 of random walk a reference cycle, 0.040 ps at -115 dBc/Hz at 1 MHz.

ngspice's devices are silent in transient, so every random figure below is an estimate. It comes from the phase-noise curve that the model bench measures (impulse sensitivity and .noise), or from the plan's budget of -115 dBc/Hz at 1 MHz when no curve is given. Reference noise is not in the model.

## Figures

| Figure | How it is made |
|---|---|
| jitter_ps | rms of the output time error from 10 kHz to 100 MHz (Hann-windowed periodogram, linear trend removed), over 2^16 cycles after 2048 cycles in lock, at fine-code fractions 0, 0.005, 0.02, 0.25, 0.5, 0.75, 0.98 and 0.995, with seeds 1, 2 and 3. Each seed runs with its own dither, once with its DCO noise and once without. The worst run, with noise or without. |
| jitter_deterministic_ps | the same from the runs without DCO noise, worst over fractions and seeds: the dither's rounding and the limit cycle |
| jitter_random_ps | the quadrature difference of the noisy and the quiet run with the same fraction and dither, worst over fractions and seeds |
| bandwidth_mhz | jitter transfer from a 0.5 ps peak sine on the reference to the DCO's whole phase (noise included) at the reference edges, at 18 frequencies from 0.2 to 40 MHz with a whole number of periods in 8192 cycles after 1024, averaged over the three seeds as a complex gain, at every fraction of the probe grid. The grid holds the fractions 0 to 0.99 in steps of 0.01 and 0.0234, 0.0469, 0.9531 and 0.9766 (a half and a whole track Kp either side of a whole code), 104 in all. Bandwidth is the fraction's -3 dB point farthest outside, or nearest a limit of, 1 to 5 MHz. |
| bandwidth_fraction, bandwidth_low_mhz, bandwidth_high_mhz | the fraction that gave it, and the smallest and largest -3 dB point over the grid |
| peaking_db, peaking_amplitude_ps, peaking_fraction | the largest gain over the grid and over every probe amplitude below, with the amplitude and the fraction that gave it. A probe that is missing or gives no number fails the figure. |
| probe_0p25ps_ to probe_4ps_, probe_step_ | the same transfer for peak amplitudes of 0.25, 0.5, 1, 1.5, 2, 2.5, 3 and 4 ps and of one TDC step, (θ7 - θ0)/7 of the thresholds that the same bench measured (probe_step_ps), each on the whole grid, with twelve seeds (1 to 12) for 0.25 ps. Each prints bandwidth_mhz, peaking_db, their fractions, outside_probes and flat_fractions. |
| bandwidth_outside_probes, probe_*_outside_probes | fractions whose -3 dB point lies outside 0.2 to 40 MHz. Such a fraction counts with the nearest probe frequency, a bound beyond the true bandwidth (below 0.2 MHz when the loop no longer follows the probe), so that a broken loop still fails the row instead of stopping the bench. |
| bandwidth_flat_fractions, probe_*_flat_fractions | fractions whose transfer does not roll off: not below -10 dB at four times its -3 dB point (interpolated in log frequency) and at every probe above it. Such a fraction counts with the highest probe frequency, 40 MHz, so that a plateau fails the row. A first-order loop reads -12.3 dB there. |
| max_track_step_mhz | the largest DCO frequency step, of either sign at fractions 0, 0.25, 0.5 and 0.75, that track follows from lock with no slip past T/2, no loss of lock and abs(code) <= 1 over the last 64 of 3000 cycles. Found by bisection from 0 to 40 MHz in 12 steps. |
| lock_us, lock_failures | the lock sequence from reset release with the target moved across one coarse step in tenths, 20 window phases each, the first two with the restart error at full size of each sign and the rest drawn within it. lock_us is the slowest, and a failure is a sequence with no lock, a second search, a slip, a loss in the 512 cycles after lock or a fine count outside 4 to 28. |
| budget_*_ps | a linear budget by source, as a cross-check: the modulator's rounding T·Kf/(f0·√6), one proportional step of the bang-bang limit cycle, the DCO's noise high-passed at bandwidth_low_mhz, and their root sum of squares |

Probe runs carry the DCO's noise. A noiseless run at tt with the plain modulator read 5 dB of "peaking" at fraction 0, where the 0.5 ps probe beat with the limit cycle instead of moving the operating point.

The lock sequence counts 4 cycles (synchroniser, reset state, search start) and the 256-cycle bias wait before the search, a 32-cycle wait and a window for each bit and for the neighbour (skipped on an exact count), 8 cycles of search finish and divider restart, then the acquisition from the preset integrator until lock. The window count is floor(φ + N·T·f/32) with φ drawn in [0, 1), and the kept code and preset follow the band search's rules. The acquisition starts from the restart error, and a timeout of 4000 cycles without lock starts a new search.

## Results

Each column is from one run of `python3 model/loop_model.py tests/cases/model_blocks_CORNER.json --workers 2` on commit 88aec63 (model). The block figures in those files are from the schematic runs recorded in the README and in the DCO and TDC notes: fine step, coarse step, the lock coarse code and the TDC thresholds. The other inputs were not simulated. The phase noise is the plan's budget of -115 dBc/Hz at 1 MHz, the restart error the architecture's bound of 500 ps, and f16 is set to 4.0 GHz.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| jitter_ps | <= 1.5 (stretch 1.3) | 0.67 | 0.74 | 0.56 |
| jitter_deterministic_ps, jitter_random_ps | | 0.67, 0.35 | 0.73, 0.38 | 0.56, 0.29 |
| bandwidth_mhz (low to high over 104 fractions) | 1 to 5 | 1.80 (1.80 to 2.08) | 1.82 (1.82 to 2.06) | 1.76 (1.76 to 1.94) |
| peaking_db (fraction) | <= 1.5 | 1.06 (0) | 1.12 (0) | 0.74 (0) |
| bandwidth_flat_fractions, bandwidth_outside_probes | | 0, 0 | 0, 0 | 0, 0 |
| probe_1ps_bandwidth_mhz, peaking_db | | 1.52, 0.72 | 1.58, 0.86 | 1.38, 0.51 |
| probe_step_bandwidth_mhz, peaking_db (fraction) | | 0.52, 1.90 (0.1) | 0.45, 2.19 (0.34) | 0.57, 2.72 (0.02) |
| max_track_step_mhz | | 3.45 | 3.79 | 2.92 |
| lock_us, lock_failures | <= 100 | 81.5, 0 | 81.1, 0 | 82.4, 0 |
| budget_modulator_ps, budget_total_ps | | 0.57, 0.58 | 0.62, 0.63 | 0.48, 0.49 |
| CPU seconds of the run | | 137 | 143 | 153 |

The runs shared the machine with other jobs at a load of about 13 on 8 cores. With every probe on the whole grid (commit 914b413) the runs at tt, ss and ff took 162, 184 and 183 CPU seconds.

We read the results as follows:

- Every row is met at every corner on the whole grid of fractions. The bandwidth moves by 0.2 to 0.3 MHz over the fractions, against 1.8 to 5.4 MHz at ss with the plain first-order modulator (doc/failures/model.md), and every transfer rolls off.
- The bandwidth hardly moves with the corner either. In lock the rounding spreads the DCO's phase over one fine unit, so the detector's gain goes as one over the fine step while the loop's phase step goes as the fine step, and the two cancel.
- The largest peaking is at fraction 0 at every corner, as a gain 0.7 to 1.1 dB above one from 0.2 to 0.5 MHz, where the DCO's phase grid does not turn (below).
- The jitter is set by the rounding, which the linear budget puts at T·Kf/(f0·√6), 0.57 ps at tt, within 0.1 ps of the runs without DCO noise. That is about what the limit cycle near whole codes gave with the plain modulator on the same block figures (0.69 ps at tt).
- Track follows steps of 2.9 MHz or more at every corner. The saturated share of the loss rules (loop logic note, Lock detection) takes 0.25 to 0.33 MHz of that.
- The probe of one TDC step peaked at up to 2.7 dB at ff, because of the x8 run boost of these runs. The boost is now x2 and the peaking row takes every probe amplitude (Model bench, Peaking over probe amplitudes).

The peaking at a whole code depends on the DCO's noise. With the curve moved to -125 dBc/Hz at 1 MHz, all white FM (`python3 model/loop_model.py tests/cases/model_blocks_quiet_CORNER.json --workers 2` on commit 9cc0a42, whose jitter runs gave the quiet runs the logic's own dither, model), which read 1.80, 1.73 and 1.00 dB at tt, ss and ff with the plain modulator:

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| jitter_ps | <= 1.5 | 0.67 | 0.75 | 0.60 |
| bandwidth_mhz (low to high) | 1 to 5 | 1.81 (1.81 to 2.27) | 1.82 (1.82 to 2.17) | 1.77 (1.77 to 2.01) |
| peaking_db (fraction) | <= 1.5 | 1.81 (0) | 1.74 (0) | 1.03 (0) |
| probe_1ps_peaking_db | | 0.48 | 0.46 | 0.49 |

The excess is at fraction 0 alone (0.53 dB at 0.01 at tt, 0.28 dB at 0.5, from `transfer_grid()` on the same block figures). At a whole code the DCO's phase grid does not turn, so the phase at the reference edges can only take the grid's values, whatever the rounding does. A bang-bang detector balances the probability of lying above its threshold rather than the mean, so the loop's mean phase then follows the reference in whole fine units, and a 0.5 ps probe (0.37 of a unit at tt) moves it by a unit or not at all. Only the DCO's own noise moves the phase off the grid. No dither of the count can remove this, since every count keeps the phase on the grid; a modulator clocked faster than the reference would make the grid finer. With the phase-noise curve of the last CI run's fit at tt (-124.7 and -147.1 dBc/Hz at 1 and 10 MHz, block figures of tests/test_model_workers.py) fraction 0 reads 0.10 dB, fraction 0.01 0.54 dB and 0.5 0.51 dB (`transfer_grid()` at those three fractions only). The quiet case stays listed in signoff/pending (peaking_whole_code) until the model bench's own curve has been run on the grid.

The lock time from reset release was compared with the logic bench on one case, the cold start at tt: the DCO of model/rnm_params.svh (bit weights, core fine units and cubic, no offset), the restart bench's first edge at start phase 0 (197.55 ps), the first window's phase from the divider's release one edge before the search, the phase carried from window to window (band_search.carried_counter), and the first edge carried to the first enabled edge as the restart error (197.70 ps). The model's seven window counts (1015, 1056, 1035, 1025, 1019, 2044, 2049), kept code 36 and preset of 13.2 units are those of the RTL in Icarus. band_search.lock_case gives lock at 80.096 us and the bench's `lock_us_tt` is 80.104 us, one reference cycle apart, because the bench reads lock one edge after it is set. The lock_us row above is the slowest of the model's sweep, not this case. `python3 -m pytest tests/test_lock_time_agreement.py` runs both (the bench as `vvp -n logic_tb.vvp +group=cold_start`, which has no selector for tt alone) in about 18 s and allows 32 cycles (0.256 us), since one code read differently near a threshold restarts the 32 quiet codes to track.

## Model bench

The model bench (`benches/loop.py --bench model`) measures the blocks on the
schematic at the corner (the DCO's fine unit and coarse step from the fit, the
TDC thresholds from the threshold deck, the divider's delay and restart error,
and the phase noise from benches/phase_noise.py) and runs the model on them.
From the `signoff run` of a clean-clone `.ci/run` on commit 4cf785c (model on
schematic block figures):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| jitter_ps | <= 1.5 (stretch 1.3) | 0.70 | 0.79 | 0.60 |
| jitter_deterministic_ps, jitter_random_ps | | 0.67, 0.33 | 0.75, 0.39 | 0.57, 0.29 |
| bandwidth_mhz | 1 to 5 | 1.78 | 3.26 | 1.73 |
| peaking_db | <= 1.5 | 0.65 | 0.40 | 0.61 |
| probe_1ps_bandwidth_mhz, peaking_db | | 1.52, 0.35 | 1.71, 0.80 | 1.28, 0.37 |
| probe_step_bandwidth_mhz, peaking_db | | 0.52, 1.45 | 0.46, 1.19 | 0.56, 2.37 |
| max_track_step_mhz | | 3.62 | 4.09 | 3.12 |
| lock_us | <= 100 | 80.6 | 80.8 | 82.1 |
| CPU minutes of the bench | | 16.6 | 17.2 | 16.6 |

The run of commit c617645 gave the same figures to the digits shown, except a
lock time of 80.5 us at tt, before the divider's output buffer was tapered. The
bench's CPU time fell from about 28 minutes in the run of commit 972a337 to 12.7
there, because its fit is shared with the loop and tuning benches, and rose to
about 17 here with the model's worker processes on a more loaded machine. The run boost
of the track integrator (doc/logic.md) raised the peaking for a probe of one
TDC step from about 0.4 dB to the figures above (doc/logic_bench.md).

The figures above are from the CI run of commit 4cf785c, with the plain first-order modulator and four fractions. The model bench of the clean-clone CI run of commit ec937d4, with the dithered modulator, the probe grid, the extracted core and the TDC of the 1.13 stop line, read:

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| jitter_ps (jitter_random_ps) | <= 1.5 | 0.668 (0.385) | 0.748 (0.425) | 0.582 (0.330) |
| bandwidth_mhz | 1 to 5 | 1.63 | 1.77 | 1.82 |
| peaking_db | <= 1.5 | 0.63 | 0.76 | 0.89 |
| max_track_step_mhz | | 3.25 | 3.66 | 2.84 |
| lock_us | <= 100 | 80.95 | 80.84 | 81.72 |
| budget_total_ps | | 0.54 | 0.61 | 0.48 |
| CPU minutes of the bench | | 11.7 | 11.7 | 12.0 |

Against the CI run of commit b3b1f07, whose TDC step was 7.5, 9.5 and 5.5 ps, the bandwidth moved from 1.88, 1.57 and 1.83 MHz and the jitter by under 0.02 ps.

### Peaking over probe amplitudes

The peaking row is judged over reference tones of 0.25 to 4 ps and one TDC step, at every fraction of the grid (Design review, Review of the TDC, bias and release steps, G1). The step is the one that the same bench measured. Every probe runs on the whole grid of 104 fractions, and the bandwidth row stays at 0.5 ps. The estimate of a transfer carries an error from the DCO's noise and the dither that does not shrink with the probe, so a probe below 0.5 ps averages (0.5/A)² times as many seeds (12 for 0.25 ps). Without them the 0.25 ps probe read 1.61 dB at ff from that error alone (loop model failures, Small probe read as peaking).

From `BOMRELL_THREADS=2 signoff sim signoff/bomrell.toml model --corner C` on commit d1475e5 (run boost x2, extracted core, other blocks schematic):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| jitter_ps (jitter_random_ps) | <= 1.5 | 0.668 (0.385) | 0.748 (0.425) | 0.582 (0.330) |
| bandwidth_mhz (low to high over the grid) | 1 to 5 | 1.62 (1.62 to 2.21) | 1.77 (1.77 to 2.27) | 1.83 (1.83 to 2.16) |
| peaking_db | <= 1.5 | 1.23 | 1.15 | 0.96 |
| peaking_amplitude_ps (fraction) | | 5.30, one TDC step (0.953) | 6.98, one TDC step (0.96) | 4.02, one TDC step (0.94) |
| max_track_step_mhz | | 3.25 | 3.67 | 2.84 |
| lock_us, lock_failures | <= 100 | 81.49, 0 | 80.84, 0 | 82.12, 0 |
| CPU minutes, wall minutes of the bench | | 15.2, 8.9 | 15.2, 8.7 | 15.8, 8.8 |

Each probe's peaking and bandwidth, the worst over the grid:

| Probe | tt (dB, MHz) | ss (dB, MHz) | ff (dB, MHz) |
|---|---|---|---|
| 0.25 ps | 0.53, 1.67 | 0.53, 1.87 | 0.66, 1.72 |
| 0.5 ps | 0.63, 1.62 | 0.76, 1.77 | 0.89, 1.83 |
| 1 ps | 0.62, 1.56 | 0.86, 1.65 | 0.51, 1.48 |
| 1.5 ps | 0.58, 1.26 | 0.52, 1.35 | 0.53, 1.13 |
| 2 ps | 0.55, 1.00 | 0.53, 1.10 | 0.52, 0.89 |
| 2.5 ps | 0.53, 0.82 | 0.55, 0.91 | 0.56, 0.73 |
| 3 ps | 0.65, 0.69 | 0.52, 0.77 | 0.82, 0.62 |
| 4 ps | 0.64, 0.54 | 0.86, 0.60 | 0.94, 0.58 |
| one TDC step | 1.23, 0.52 | 1.15, 0.48 | 0.96, 0.58 |

No fraction of any probe had its -3 dB point outside the probed frequencies or failed to roll off. We read the runs as follows:

- Every model row is met at every corner. The worst peaking comes from the probe of one TDC step near fraction 0.95, and every smaller probe stays under 0.95 dB.
- The bandwidth falls as the probe grows, by about three times from 0.5 to 4 ps, because a bang-bang detector's gain goes as one over the size of the error it sees.
- With the x8 run boost the block figures that these runs printed peak at 7.04, 6.20 and 5.92 dB at tt, ss and ff, for tones of 2 to 2.5 ps (loop model failures, Run boost peaked mid-size reference tones). The softer boost moved the slowest lock by about 0.5 us (81.01 to 81.51 us at tt, loop model on the block figures that the bench printed).
- The bench took 15.2 to 15.8 CPU minutes, against 11.7 to 12.0 in the CI run of commit ec937d4, so no probe needed fewer frequencies. The loop model alone took 3.1 CPU minutes and 1.6 wall minutes on two workers at tt, against 0.7 and 0.4 on commit 32a4fe7 with three probes.

### Run order

The phase-noise kicked runs are the bench's longest runs. They start at once at the corner's usual lock code, as two runs of alternate kicks on two workers of their own (DCO phase noise note), and every other run shares the remaining workers, the DCO round at that code first. Whenever the fit's search moves to another code, the bench stops the phase-noise runs and starts them again there. In the CI run of commit 94afbfd the phase-noise run started only after the fit, at nice 10, and the bench ended after 44.1 minutes at tt.

The table compares that run with `BOMRELL_THREADS=3 signoff sim signoff/bomrell.toml model --corner C` and two kicked runs (extracted core, other blocks schematic). The tt run was made on commit f4450a4 with KICK_RUNS set to 2, which gives the decks of commit e6705ad, and the ss run on commit e6705ad.

| Figure | Limit | CI run, tt | two runs, tt | CI run, ss | two runs, ss |
|---|---|---|---|---|---|
| jitter_ps | <= 1.5 (stretch 1.3) | 0.6369 | 0.6363 | 0.7320 | 0.7306 |
| jitter_random_ps | | 0.3323 | 0.3312 | 0.4000 | 0.3983 |
| bandwidth_mhz (fraction 0) | 1 to 5 | 1.6124 | 1.6154 | 1.5858 | 1.6118 |
| peaking_db (fraction) | <= 1.5 | 0.637 (0.01) | 0.672 (0.01) | 0.584 (0.99) | 0.594 (0.67) |
| lock_us | <= 100 | 80.608 | 80.608 | 80.784 | 80.784 |
| phase noise at 1 and 10 MHz (dBc/Hz) | | -118.65, -143.76 | -118.66, -143.78 | -123.05, -145.79 | -122.96, -145.72 |
| wall minutes, CPU minutes | | 44.1, 25.6 | 13.1, 31.9 | 43.0, 25.3 | 13.6, 27.5 |

With one kicked run in place of two (commit f4450a4) the bench printed every figure of the CI run to the last digit, in 12.5 minutes and 30.1 CPU minutes (the CI run's 25.6 were for the same decks on a machine loaded differently), so the order and the priority move no figure. The two runs move the phase-noise curve by 0.01 to 0.02 dB at tt and by 0.07 to 0.09 dB at ss, inside its own error (the drain ISF's fit leaves 2.7% of its rms at tt and 5.5% at ss, about 0.2 and 0.5 dB in the drain sources), and the model's figures follow it. The fit's figures are the same to the last digit. The figures read at or next to a whole code move most, the peaking at tt by 0.035 dB and the bandwidth at ss by 0.026 MHz (1.6%), because there the DCO's noise is what moves the phase off its grid, and the bandwidth rises where the curve is quieter. We kept the two runs, since no figure moved by more than the curve's own error carries.

At three threads the other runs share one worker and end after the kicked runs (7.3 and 7.4 minutes), so the bench's chain was those other runs and the 1.2-minute loop model. With the default of five threads they share three workers. From the run times above (1.0 to 1.3 minutes for each DCO and pushing run, 2.6 to 3.0 for the divider fit and the restart deck, 4.5 for the TDC thresholds) they need about 6 minutes there. The bench should then end about 9 minutes after its start, but this was not run.

A copy of the bench that started at coarse 35 at tt (the usual code set to 35 in a wrapper, run standalone on the netlist and header of the run above, with three threads) stopped its phase-noise runs when the fit moved to 36, ran them again there, and printed every figure of the run at coarse 36 to the last digit. It took 28.4 minutes and 55.9 CPU minutes, because with one worker for the other runs the move came only after the whole first round of the fit, 7.5 minutes in. The search now moves as soon as fine 16 at both codes is in.

## Batch runs and workers

The probes take 5616 runs for each amplitude from 0.5 ps up (104 fractions, three seeds and 18 frequencies) and 22,464 for 0.25 ps (twelve seeds), 67,392 in all, 9216 cycles each, and the jitter 48 runs of 67584 cycles. Run one at a time in Python, at about 14 us a cycle, these would take about two and a half CPU hours a corner. The cycle core therefore has a batch path: BatchLogic holds each register of LoopLogic as an array with one element a run, and simulate_batch() steps every run of a batch through the same cycle. Each operation is the scalar one applied element by element in the same order, so every run gives the same bits as LoopLogic and simulate() (tests/test_model_batch.py compares them on runs that reach every path of the logic). The rare paths (handover, boost, hold, re-arm, saturation, slip window end, lock changes) are skipped in a cycle where no run is on them. transfer_grid() runs a probe amplitude over fractions and seeds as batches of at most 1536 runs (about 115 MB of phase record each), and jitter_grid() runs the jitter fractions and seeds as one batch. The track-step bisection and the lock sweep stay scalar, since each of their runs stops on its own condition.

`loop_model.run` hands the batches to forked worker processes, four by default and at most (`workers`, or `--workers` on the command line), 26 fractions a job, and reduces their results in the serial order. One worker runs everything in the calling process. tests/test_model_workers.py checks that a pool gives the serial figures to the last bit.

## Planted circuit fault

tests/faults/fine_bus_stuck.patch ties the gate drivers of fine units 8 to 31 to vss, as a
stuck-at-0 on the upper part of the fine code bus would, so those switches never open and only
eight units tune. signoff applies it to a copy and reruns the bandwidth row at every corner. In
the fault checks of the clean-clone CI runs of commits c617645 and 4cf785c (model on schematic block figures, the same figures in both) the fit read a fine gain of 0.1666,
0.1889 and 0.1444 MHz at tt, ss and ff (a quarter of the bank's), and the model's bandwidth fell
to 0.89, 0.95 and 0.83 MHz, below the row's 1 MHz, with no lock in the band-search sweep
(lock_us has no value). In the run of commit a405671 the bench had stopped at ss on the
phase-noise run's drift check (doc/failures/model.md), which the later start of the kicks
removed. On the extracted core with the bank's open-bit pull (`signoff sim signoff/bomrell.toml model
--corner C` on a patched copy of commit 8cfb48f, other blocks schematic) the fit read 0.164, 0.184
and 0.144 MHz a unit at tt, ss and ff, and the bandwidth 0.79, 0.90 and 0.68 MHz, with peaking of
5.08, 3.68 and 3.88 dB and no lock time. For the CI run of commit 94afbfd the fault had been moved
to the tuning bench's fine_span row (lines 24 to 31 stuck, caught at 1.59 to 1.61 steps); it came
back to this row, because one circuit fault must move a row of the model.

## Interface for the loop bench

| Function | Arguments | Returns |
|---|---|---|
| `loop_model.parameters_from_blocks(blocks, base=None)` | block figures: fine_hz_per_unit, coarse_step_hz, f16_hz, thresholds_ps (eight), restart_error_ps, and optionally coarse_lock_code, fine_weights_hz, divider_delay_s, phase_noise ({offset_hz, dbc_hz} or None) | LoopParameters |
| `loop_model.run(blocks, seeds=(1, 2, 3), parameters=None, workers=4)` | as above, with optional base parameters and the number of worker processes (1 to 4) | dict of the figures above |
| `loop_model.trajectory(parameters, cycles, integrator, error_ps=0, offset_hz=0, step_hz=0, step_cycle=None, track=True, coarse=None)` | integrator in LSB, start error, DCO offset, optional step from a cycle | error_ps, code, count and integrator per cycle |
| `loop_model.transfer_grid(parameters, fractions, amplitude_ps, frequencies, seeds)` and `loop_model.jitter_grid(parameters, fractions, seeds)` | probe amplitude, fractions, frequencies and noise seeds (None for none) | complex gains by fraction, seed and frequency, and the jitter (s) by fraction and seed |
| `loop_model.LoopLogic(parameters, integrator, coarse=None, track=False, lock=False, dither_seed=None)` and `loop_model.simulate(parameters, cycles, logic, error_s=0, offset_hz=0, step_hz=0, step_cycle=None, reference_s=None, noise_s=None, samples=1)` | the same at a lower level, with a reference phase per cycle | x (s) per edge, code, count, integrator, coarse, frequency, track, lock and loss cycles |
| `agreement.compare(model, measured, held)` | three trajectories of equal length, the third the model with the filter held | largest difference in percent of the loop's own correction, the largest of model less held |
| `jitter.integrated_jitter(time, error, f_low=10e3, f_high=100e6)` | uniformly sampled time error (s) | rms jitter (s) |

The divider's delay is a constant shift of div_clk, which the loop removes, so it enters only through the restart error that the restart bench measures. The command line prints every figure as `name = value`, and `--set NAME=VALUE` overrides an integer loop parameter.

## Tests

| Test | Checks |
|---|---|
| tests/test_model_rtl.py | a fixed sequence of 12,179 codes and div_clk count steps (tests/cases/loop_arith_stimulus.txt, seed 7) through the RTL's loop_filter, sigma_delta, thermometer, coarse_handover and lock_detect in Icarus (tests/cases/loop_arith_tb.sv). Word, count, gain flag, integrator, coarse, fine, track, lock and loss must equal the model on every cycle, through acquire, lock, slew, handovers both ways with their re-arm, the dithered rounding (counts one below and two above the integer part, over 1000 counts off the plain modulator's), losses from a saturated run, a saturated share, a wrap each way and a slip of two counts, no loss from a wrap in acquire, a pass through the centre codes or one count of synchroniser error, reloads and both clamps. Every parameter default that the model mirrors is parsed from rtl/ and compared. |
| tests/test_model_batch.py | the batch path against LoopLogic and simulate() bit for bit: sixteen runs in lock with probes, noise, their own dither seeds, starts near both handover thresholds and steps of up to 20 MHz either way (at least three handovers and four losses), three runs in acquire, transfer_grid() against transfer() and jitter_grid() against jitter_run(); a zero dither seed is refused |
| tests/test_model_loop.py | a proportional bang-bang loop whose 6-cycle limit cycle and in-band jitter (0.865 of one cycle's phase step) are worked out by hand in the test, the TDC's code, saturation and wrap, the DCO's weights, the phase-noise fit and the noise sequence's variance, known first- and second-order transfers, a plateau at -3.4 dB and a gain that comes back above -10 dB, which the reader must refuse, a transfer at -9.5 dB at four times its bandwidth (refused) and at -10.5 dB (read), the band search and the lock sequence, refused block figures, the worst peaking over the probes with unequal values in either order, a missing probe or one without a number refused, the probe amplitudes and the small probe's seeds, and the two-unit ramp held within one code by the x8 run boost but not by x2 |
| tests/test_jitter.py | a tone, two tones and white time error of known level, tones just outside and just inside each band edge, a frequency offset, and empty, NaN, mis-shaped, unevenly sampled, short, coarsely sampled or swapped-band input, which must raise |
| tests/test_model_workers.py | the figures of a small run (one fraction of each kind, two seeds) and of one probe sweep through a pool equal those of the serial path to the last bit, the small run's peaking and its amplitude are those of its worst probe and its bandwidth that of the 0.5 ps probe, and a worker count outside 1 to 4 is refused |
| tests/test_model_agreement.py | equal, doubled, halved, offset and inverted trajectories, and garbled ones, which must raise |
| tests/test_loop_fit.py | the bench's lock-code search on a made-up DCO 16 MHz low, 13 MHz high and within half a step at the usual code: it reports each move (to 38, to 35, none) before that code's runs and gives the step and fine gain it was built with, and a bank that does not tune fails |
