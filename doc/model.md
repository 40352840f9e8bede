# Loop model

The loop model (model/loop_model.py) runs the PLL one reference cycle at a time at 125 MHz. It takes the logic's arithmetic bit for bit from the Arithmetic section of the loop logic note, the TDC as its eight measured thresholds and the DCO as its measured fine and coarse steps. It sets the loop gains and gives the model rows of the specification: jitter, bandwidth, peaking and lock time. The band search and the lock sequence are in model/band_search.py, the jitter integration in model/jitter.py and the comparison with the loop bench in model/agreement.py.

## Equations

We write x[k] for div_clk's delay behind reference edge k, T = 8 ns and f0 = 4.0 GHz. The fine count n[k] that the fine register takes at edge k sets the DCO over [k, k+1]:

- f[k] = f16 + (coarse[k] - coarse_lock)·Δc + F(n[k]), with F(n) = (n - 16)·Kf, or the sum of the measured unit weights when they are given;
- x[k+1] = x[k] + T·(1 - f[k]/f0).

The TDC compares edge k with the nearest div_clk edge, so the error it sees is e[k] = x[k] + xn[k] - r[k], wrapped into ±T/2, where xn is the DCO's noise and r the reference's phase modulation. Its code is 2m - 7, with m the number of thresholds below e[k]. Beyond the end thresholds the code saturates at -7 and +9, and the thresholds are the measured ones, so the uneven saturation comes with them.

The logic takes the code of edge k at edge k+1 (captured on the falling edge between), and its count reaches the DCO over [k+1, k+2]. The loop therefore has one reference cycle of latency. Each edge runs the Arithmetic steps in order: the handover decision from registers, with the reverse thresholds after a step, the gain selection with the slew rule and the hold, the P+I word from the integrator before its step, the integrator step, eight times larger on a one-sided run in track (run boost), both clamped to 0 to 32 units, the first-order modulator on the word's 12-bit fraction, the fine count, the coarse step with its hold and re-arm, and lock detection with the saturated run and the slip window. The slip window reads a div_clk count of k + ceil(-x[k]/T), two cycles late as the synchroniser delivers it. The div_clk activity check is not modelled, because div_clk never stops in the model.

The DCO's output phase is x, linear between reference edges, plus its noise, on a grid of 8 points a reference cycle (1 GHz), so the band up to 100 MHz lies well inside the record.

## Noise sequence

The DCO's phase noise is fitted as L(f) = a/f² + b/f³ (white FM and flicker FM), by non-negative least squares on the relative error at the given offsets. The fractional frequency then has the one-sided spectrum S_y(f) = 2a/f0² + 2b/(f0²·f). Seeded white Gaussian noise (numpy's default_rng) is shaped to it in the frequency domain on the 1 GHz grid and integrated to time error. The white part gives sqrt(a·T)/f0 of random walk a reference cycle, 0.040 ps at -115 dBc/Hz at 1 MHz.

ngspice's devices are silent in transient, so every random figure below is an estimate. It comes from the phase-noise curve that the model bench measures (impulse sensitivity and .noise), or from the plan's budget of -115 dBc/Hz at 1 MHz when no curve is given. Reference noise is not in the model.

## Figures

| Figure | How it is made |
|---|---|
| jitter_ps | rms of the output time error from 10 kHz to 100 MHz (Hann-windowed periodogram, linear trend removed), over 2^16 cycles after 2048 cycles in lock, at fine-code fractions 0, 0.005, 0.02, 0.25, 0.5, 0.75, 0.98 and 0.995 and seeds 1, 2 and 3. The worst run, noisy or noiseless. |
| jitter_deterministic_ps | the same from the noiseless run, worst over the fractions: the limit cycle with the modulator |
| jitter_random_ps | the quadrature difference of the noisy and the noiseless run at the same fraction, worst over fractions and seeds |
| bandwidth_mhz, peaking_db | jitter transfer from a 0.5 ps peak sine on the reference to the DCO's whole phase (noise included) at the reference edges, at 18 frequencies from 0.2 to 40 MHz with a whole number of periods in 8192 cycles after 1024, averaged over the three seeds as a complex gain, at fractions 0, 0.25, 0.5 and 0.75. The -3 dB point and the largest gain. Bandwidth is the fraction's value farthest outside, or nearest a limit of, 1 to 5 MHz, and peaking the largest. |
| bandwidth_low_mhz, bandwidth_high_mhz | the smallest and largest -3 dB point over the fractions |
| probe_1ps_bandwidth_mhz, probe_1ps_peaking_db | the same sweep at 1 ps |
| probe_step_bandwidth_mhz, probe_step_peaking_db | the same sweep at one TDC step, (θ7 - θ0)/7, for the datasheet |
| bandwidth_outside_probes, probe_1ps_outside_probes, probe_step_outside_probes | fractions whose -3 dB point lies outside 0.2 to 40 MHz. Such a fraction counts with the nearest probe frequency, a bound beyond the true bandwidth (below 0.2 MHz when the loop no longer follows the probe), so that a broken loop still fails the row instead of stopping the bench. |
| max_track_step_mhz | the largest DCO frequency step, of either sign at every fraction, that track follows from lock with no slip past T/2, no loss of lock and abs(code) <= 1 over the last 64 of 3000 cycles. Found by bisection from 0 to 40 MHz in 12 steps. |
| lock_us, lock_failures | the lock sequence from reset release with the target moved across one coarse step in tenths, 20 window phases each, the first two with the restart error at full size of each sign and the rest drawn within it. lock_us is the slowest, and a failure is a sequence with no lock, a second search, a slip, a loss in the 512 cycles after lock or a fine count outside 4 to 28. |
| budget_*_ps | a linear budget by source, as a cross-check: the modulator's residue T·Kf/(f0·√12), one proportional step of the bang-bang limit cycle, the DCO's noise high-passed at bandwidth_low_mhz, and their root sum of squares |

Probe runs carry the DCO's noise. A noiseless run at tt read 5 dB of "peaking" at fraction 0, where the 0.5 ps probe beats with the limit cycle instead of moving the operating point.

The lock sequence counts 4 cycles (synchroniser, reset state, search start) and the 256-cycle bias wait before the search, a 32-cycle wait and a window for each bit and for the neighbour (skipped on an exact count), 8 cycles of search finish and divider restart, then the acquisition from the preset integrator until lock. The window count is floor(φ + N·T·f/32) with φ drawn in [0, 1), and the kept code and preset follow the band search's rules. The acquisition starts from the restart error, and a timeout of 4000 cycles without lock starts a new search.

## Results

Each column is from one run of `python3 model/loop_model.py tests/cases/model_blocks_CORNER.json` (model). The block figures in those files are from the schematic runs recorded in the README and in the DCO and TDC notes: fine step, coarse step, the lock coarse code and the TDC thresholds. The other inputs were not simulated. The phase noise is the plan's budget, the restart error the architecture's bound of 500 ps, and f16 is set to 4.0 GHz. These figures will be replaced by the model bench's own runs.

With the first track gains (acquire Kp 1152, Ki 16, track Kp 384, Ki 8, SlewCode 5), run with `--set kp_track=384 --set ki_track=8`:

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| jitter_ps | <= 1.5 (stretch 1.3) | 0.73 | 0.80 | 0.62 |
| jitter_deterministic_ps | | 0.73 | 0.80 | 0.62 |
| jitter_random_ps | | 0.34 | 0.37 | 0.28 |
| bandwidth_mhz (low to high) | 1 to 5 | 7.66 (4.08 to 7.66) | 9.66 (4.29 to 9.66) | 6.41 (3.93 to 6.41) |
| peaking_db | <= 1.5 | 1.03 | 1.27 | 0.88 |
| probe_1ps_bandwidth_mhz, peaking_db | | 4.38, 0.74 | 4.71, 0.75 | 3.73, 0.80 |
| probe_step_bandwidth_mhz, peaking_db | | 0.91, 0.81 | 0.78, 1.14 | 1.07, 0.75 |
| max_track_step_mhz | | 3.75 | 4.13 | 3.17 |
| lock_us | <= 100 | 81.2 | 81.0 | 82.0 |
| lock_failures | | 0 | 0 | 0 |
| budget_total_ps | | 0.43 | 0.47 | 0.36 |

With the track gains that the logic now has, Kp 192 and Ki 1 (then run with `--set kp_track=192 --set ki_track=1`, now the defaults, the rest as above):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| jitter_ps | <= 1.5 (stretch 1.3) | 0.69 | 0.76 | 0.58 |
| jitter_deterministic_ps | | 0.69 | 0.76 | 0.58 |
| jitter_random_ps | | 0.27 | 0.31 | 0.21 |
| bandwidth_mhz (low to high) | 1 to 5 | 1.81 (1.81 to 2.57) | 3.16 (1.86 to 3.16) | 1.78 (1.78 to 2.09) |
| peaking_db | <= 1.5 | 0.97 | 1.07 | 0.72 |
| probe_1ps_bandwidth_mhz, peaking_db | | 1.60, 0.67 | 1.67, 0.82 | 1.48, 0.41 |
| probe_step_bandwidth_mhz, peaking_db | | 0.36, 0.42 | 0.29, 0.29 | 0.40, 0.39 |
| max_track_step_mhz | | 3.75 | 4.12 | 3.17 |
| lock_us | <= 100 | 82.8 | 82.6 | 84.0 |
| lock_failures | | 0 | 0 | 0 |
| budget_total_ps | | 0.42 | 0.45 | 0.36 |

A run takes 78 to 99 CPU seconds a corner on this machine, with the other benches running beside it.

We read the results as follows:

- The first track gains missed the bandwidth row at every corner. With Kp 192 and Ki 1 every row is met at every corner, so the logic's KpTrack and KiTrack now default to 192 and 1, and the model's parameters follow them, as its tests require.
- The bandwidth moves more with the fraction of the lock point's fine code than with the corner. In lock the detector's gain is set by the phase error's spread, which is mostly the modulator's dither and is smallest at half a unit.
- The jitter is set by its deterministic part, a limit cycle near whole fine codes in which the count steps by one unit every few cycles. It scales with the fine step and hardly with the gains. The noisy runs at those fractions read slightly below the noiseless ones, because the noise breaks the limit cycle up. The random part (0.2 to 0.4 ps) is the rise of the noisy runs elsewhere, which is larger than the DCO's own high-passed noise in the linear budget (0.06 to 0.09 ps) because the noise also randomises the bang-bang steps.
- The linear budget reads about 0.3 ps below the model, because it misses the whole-code limit cycle. This is the reason why the jitter row is taken from the time-domain run.
- Track follows steps of 3.2 MHz or more at every corner with SlewCode 5, against the 2 MHz that the review asked for.

The peaking depends on the DCO's noise, which the model bench has not measured yet. With the curve moved to -125 dBc/Hz at 1 MHz (`python3 model/loop_model.py tests/cases/model_blocks_quiet_CORNER.json`, model) the present gains read:

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| jitter_ps | <= 1.5 | 0.71 | 0.79 | 0.62 |
| bandwidth_mhz (low to high) | 1 to 5 | 3.07 (1.98 to 3.07) | 3.75 (1.93 to 3.75) | 1.89 (1.89 to 2.18) |
| peaking_db | <= 1.5 | 1.80 | 1.73 | 1.00 |
| probe_1ps_peaking_db | | 0.27 | 0.25 | 0.33 |

The excess is not a resonance. A sweep of loop_model.transfer() at tt, fraction 0, with the quiet curve and seeds 1 to 3 (model) read the gain 0.9 to 1.8 dB above one from 0.2 to 1 MHz, because a 0.5 ps probe moves the mean of the whole-code limit cycle (1.39 ps peak to peak at tt) by more than itself. At -115 dBc/Hz and above the DCO's noise breaks the limit cycle up, and the 1 ps probe stays under 0.4 dB in both cases. Changing the gains does not remove it (track Kp 256 read 1.2 to 1.7 dB in the same sweep), and a dither in the modulator would be a change of the logic. The row is therefore open until the model bench's own phase-noise curve is in.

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

The model's runs (32 jitter runs, 36 probe runs, the track-step bisection and
the lock sweep) are seeded and independent, so `loop_model.run` hands them to
forked worker processes, four by default and at most (`workers`, or `--workers`
on the command line), and reduces their results in the serial order. One
worker runs everything in the calling process. On the block figures of a
loop-bench fit at tt (schematic, with the phase-noise curve -124.7 and
-147.1 dBc/Hz at 1 and 10 MHz), `python3 model/loop_model.py BLOCKS` took 122 s
before the change and 40 s with four workers, for 128 s of CPU against 120 s,
on a machine with a load of 6 to 8. Both printed the same figures, and the
figures of `run()` at one and at four workers had the same repr as before the
change. tests/test_model_workers.py repeats the comparison on a small case.
In `SIGNOFF_DIR=build/h8/tt BOMRELL_CORNER=tt python3 benches/loop.py --bench
model --threads 3` (schematic, commit 16599cc) the bench's "loop model" step
took 0.5 minutes, against 1.6 to 3.2 before.

The random part is an estimate from the DCO's phase noise, itself estimated
from simulated impulse sensitivities and device noise. With the measured phase
noise (about -125 dBc/Hz at 1 MHz) the peaking stays under 0.7 dB, unlike the
quiet-curve runs above.

## Planted circuit fault

tests/faults/fine_bus_stuck.patch ties the gate drivers of fine units 8 to 31 to vss, as a
stuck-at-0 on the upper part of the fine code bus would, so those switches never open and only
eight units tune. signoff applies it to a copy and reruns the bandwidth row at every corner. In
the fault checks of the clean-clone CI runs of commits c617645 and 4cf785c (model on schematic block figures, the same figures in both) the fit read a fine gain of 0.1666,
0.1889 and 0.1444 MHz at tt, ss and ff (a quarter of the bank's), and the model's bandwidth fell
to 0.89, 0.95 and 0.83 MHz, below the row's 1 MHz, with no lock in the band-search sweep
(lock_us has no value). In the run of commit a405671 the bench had stopped at ss on the
phase-noise run's drift check (doc/failures/model.md), which the later start of the kicks
removed.

## Interface for the loop bench

| Function | Arguments | Returns |
|---|---|---|
| `loop_model.parameters_from_blocks(blocks, base=None)` | block figures: fine_hz_per_unit, coarse_step_hz, f16_hz, thresholds_ps (eight), restart_error_ps, and optionally coarse_lock_code, fine_weights_hz, divider_delay_s, phase_noise ({offset_hz, dbc_hz} or None) | LoopParameters |
| `loop_model.run(blocks, seeds=(1, 2, 3), parameters=None, workers=4)` | as above, with optional base parameters and the number of worker processes (1 to 4) | dict of the figures above |
| `loop_model.trajectory(parameters, cycles, integrator, error_ps=0, offset_hz=0, step_hz=0, step_cycle=None, track=True, coarse=None)` | integrator in LSB, start error, DCO offset, optional step from a cycle | error_ps, code, count and integrator per cycle |
| `loop_model.LoopLogic(parameters, integrator, coarse=None, track=False, lock=False)` and `loop_model.simulate(parameters, cycles, logic, error_s=0, offset_hz=0, step_hz=0, step_cycle=None, reference_s=None, noise_s=None, samples=1)` | the same at a lower level, with a reference phase per cycle | x (s) per edge, code, count, integrator, coarse, frequency, track, lock and loss cycles |
| `agreement.compare(model, measured)` | two trajectories of equal length | largest difference in percent of the model's peak |
| `jitter.integrated_jitter(time, error, f_low=10e3, f_high=100e6)` | uniformly sampled time error (s) | rms jitter (s) |

The divider's delay is a constant shift of div_clk, which the loop removes, so it enters only through the restart error that the restart bench measures. The command line prints every figure as `name = value`, and `--set NAME=VALUE` overrides an integer loop parameter.

## Tests

| Test | Checks |
|---|---|
| tests/test_model_rtl.py | a fixed sequence of 7267 codes (tests/cases/loop_arith_stimulus.txt, seed 7) through the RTL's loop_filter, sigma_delta, thermometer, coarse_handover and lock_detect in Icarus (tests/cases/loop_arith_tb.sv). Word, count, gain flag, integrator, coarse, fine, track, lock and loss must equal the model on every cycle, through acquire, lock, slew, handovers both ways with their re-arm, a saturated-run loss, a reload and both clamps. Every parameter default that the model mirrors is parsed from rtl/ and compared. |
| tests/test_model_loop.py | a proportional bang-bang loop whose 6-cycle limit cycle and in-band jitter (0.865 of one cycle's phase step) are worked out by hand in the test, the TDC's code, saturation and wrap, the DCO's weights, the phase-noise fit and the noise sequence's variance, known first- and second-order transfers, the band search and the lock sequence, and refused block figures |
| tests/test_jitter.py | a tone, two tones and white time error of known level, tones just outside and just inside each band edge, a frequency offset, and empty, NaN, mis-shaped, unevenly sampled, short, coarsely sampled or swapped-band input, which must raise |
| tests/test_model_workers.py | the figures of a small run (one fraction of each kind, two seeds) and of one probe sweep through a pool equal those of the serial path to the last bit, and a worker count outside 1 to 4 is refused |
| tests/test_model_agreement.py | equal, doubled, halved, offset and inverted trajectories, and garbled ones, which must raise |
