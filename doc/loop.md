# Closed loop

The loop is checked at each corner by two command benches that share one
script, benches/loop.py. Both take their cells from signoff's netlist at the
corner and run the logic as RTL in d_cosim. The `model` bench measures the
blocks that the loop model needs and runs the model. The `loop` bench measures
what the comparison with the model needs, then runs a settling run with a
behavioural DCO and divider around the transistor TDC, and ten reference
cycles with every analog block on transistors. A closed loop with every block
on transistors for the whole acquisition would take several hours a corner.

## Block figures

Both benches measure the blocks at the corner, up to `--threads` ngspice runs
(or BOMRELL_THREADS) at once. In the loop bench all but one of them serve the
DCO and divider fit, and one the TDC thresholds. The model bench gives two of
them to the phase-noise kicked runs, which start at once at the corner's usual
lock code, and the rest to every other run, the DCO round at that code first.
Every bench runs its own decks, and no run is shared between benches.

| Run | Result | Bench |
|---|---|---|
| DCO at fine 16 (with the tank's stress nodes), 0 and 32 on the corner's usual lock code, and at fine 16 on the next code, side by side. Again on a code moved by the measured coarse step until fine 16 is within half a step of 4.0 GHz (at most four rounds). | lock coarse code, frequency at fine 16, fine gain (f32 - f0)/32, coarse step | both |
| divider chain (CML /2, TSPC /2, TSPC /8, loaded by the TDC) from a 4.0 GHz drive, reset released at 2 ns | divider delay and count, the restart figures below | both |
| benches/tdc.sp at the corner | the eight TDC thresholds | both |
| the settling run's reference path alone (top's ref_clk drive, DTC at code 0, TDC), one edge | DTC delay from ref_clk to the start pin, delay of the inv_4 ahead of ref_clk | both |
| benches/restart.sp at the corner | the first div_clk edge after the restart | model |
| benches/phase_noise.py: two kicked runs, two pushing runs, then a .noise deck | DCO phase noise | model |

The DCO runs come from benches/dco_sim.py. A project deck is run with the
corner's header and netlist in place of its own model and cell lines. The
divider delay is read on the first div_clk edges after 6 ns. The restart
figures are the clk1g edge, counted from the release, that comes one 1 GHz
period ahead of the first div_clk edge, and the delay from that edge to the
div_clk edge (fit_restart_stop_edge, fit_restart_lead_ps). The loop bench
leaves out the restart deck and the phase noise, which only the model's lock
and jitter figures need, and the model's default restart error stands in for
its trajectories, which start after the restart.

## Model bench

The model bench hands the block figures to the loop model (model/loop_model.py)
and prints its figures: model.jitter_ps, model.bandwidth_mhz,
model.peaking_db, model.lock_us and the others that the model gives
(doc/model.md). It prints the fit as well (fit_*).

## Settling run

The behavioural DCO is a phase integrator. Its node `lead` holds div_clk's lead
on an ideal 125 MHz clock in ps, and it integrates the fitted frequency of the
fine count that the logic drives. The behavioural divider turns that phase
into div_clk edges, delayed by the fitted divider delay. ref_clk is driven as
in the analog top (an inv_2 and an inv_4, with the logic's two inv_1 on it)
and reaches the TDC's start pin through the DTC at code 0 on its own bias
block. div_clk reaches the TDC through one inv_2 and the logic through an
inv_1 of its own. Each line carries 3 fF of wire, and the TDC outputs carry
the capture flops' load. The TDC's threshold deck drives its pins the same
way, so the thresholds that the model takes from that deck hold in the
settling run too.

The logic leaves reset in manual mode with the fitted coarse code, the
integrator preset on the fitted lock point, one bias-wait cycle and one
restart cycle. The DCO runs 1.0 MHz slow against that point, which is the
frequency step that the loop answers, and the start phase is chosen so that
div_clk is about 40 ps late against the lock point when the loop enable
rises. The lock point lies one DTC delay after ref_clk, so the start phase
takes the DTC's delay and the inv_4's delay from the reference path run
(fit_dtc_delay_ps, fit_drive_delay_ps). Comparison 0 is the
reference edge at which the enable rises, whose code is the first to move the
filter. Per comparison the bench reads the phase error at the TDC pins, the
code and the integrator.

The run lasts 144 comparisons after the enable. The first 100 of them are
compared with the model. That is five time constants of a loop with a 1 MHz
bandwidth, the lowest that the specification allows, so the window covers
five time constants at every corner that meets the bandwidth row. The model
bench read 1.73 to 3.26 MHz (6 to 12 cycles a time constant) in the CI run of
commit 4cf785c. The rest of the run shows the hold. It must reach
abs(code) <= 1 and hold it to its end, for at least 32 comparisons, which is
the count of quiet codes that the logic itself takes before it enters track.
settle_cycles is the first comparison of that stretch, counted from the
enable, so it must not exceed 112. The run used to last 200 comparisons with
a hold of 64.

The run is made at ngspice's default reltol of 1e-3, the TDC bench's own
setting, with a largest step of 50 ps, the TDC bench's limit.

## Ten cycles on transistors

Every analog block is on transistors (bomrell_analog with the bias block, the
DCO, the divider chain, the DTC at code 0, the TDC and the output buffer into the serializer pin
load), and the logic drives the codes through kit buffers. The logic starts
from the fitted coarse code and preset, and the code pins are held at the
preset through the operating point. Until the divider restart the logic only
counts reference edges, so the first six come 2 ns apart from a PWL source.
div_rst is released on the sixth of them (11 ns), the first div_clk edge
comes about 8 ns later, and the loop enable rises on the reference edge after
that one.

The reference edge at the first div_clk edge is placed within the same run,
so that the loop starts in lock without a probe run. The run stops after
div_rst's release on the clk1g edge named by the divider fit, one 1 GHz
period ahead of the first div_clk edge. The control block then reads that
edge and the reference buffers' delay on the sixth PWL edge, sets the origin
of a second reference source (a sine through tanh, with the PWL edges' slope
at mid-swing) to the edge plus fit_restart_lead_ps, less the buffers' delay
and the DTC's delay (fit_dtc_delay_ps), and resumes. The first div_clk edge
then meets the reference edge at the TDC's start pin. Comparison 0 is the next edge, at which the loop enable rises.
From the middle of its period the placed reference runs fast by 3 MHz in
4.0 GHz (0.075%), so the loop sees the DCO step 3 MHz slow. The step is a
frequency step because a phase step of 20 ps left a correction of about 10 ps
after ten cycles, too little to show a proportional gain off by 40%
(doc/failures/loop.md).

The ten cycles also start with a small phase step. From comparison 0 the
placed reference's edges come early by the step, so div_clk is late against
them by the same amount. The step ramps over about 0.3 ns a quarter period
after edge 0, where the clock is flat. It is chosen so that every comparison
of the model's prediction lies at least 1 ps from every TDC threshold that
this bench measured at the corner. A comparison inside the TDC bench's
bracket of a threshold (±0.25 ps) can take either code, and the figure then
measures that code rather than the loop's gain.

The prediction needs the run's own state at comparison 0 to well under 1 ps,
which the fit does not give. At ff div_clk came 5.6 ps early at comparison 0
and the DCO ran 0.8 MHz above 4.0 GHz before the enable. A probe therefore runs the same
deck first and stops once the code captured at the enable has been read, just
before placed edge 2. That is about a third of the ten cycles' transient. From
the probe's phase error at comparison 0, the captured code and the DCO before
the enable, the model runs once for each step from -16 to +16 ps in 0.05 ps
steps. The step with the largest clearance is taken, the smaller one on a tie,
and the bench fails when none reaches 1 ps. ngspice is deterministic, and the
step moves nothing before a quarter period after edge 0, so the ten-cycle run
reaches comparison 0 in the probe's state plus the step. The range is the
lock bound below. At ff the thresholds are about 4 ps apart and the frequency
step carries five or six comparisons across them, so steps that clear every
threshold are rare there (one window near -12 ps in the run below).

The bench also prints what the model itself reads, from the same start and
step, for a loop whose Kp is 0.7 or 1.4 times the logic's (the smaller of the
two, cycles_kp_error_pct). It shows whether the chosen step still resolves a
gain error of that size, and it is not judged.

The run checks:

- that every div_clk period from the first after the restart holds exactly
  32 DCO cycles (a missing edge counts as a wrong count);
- that every code from the enable on has the sign of the phase error against
  threshold 3 of the TDC fit (the lock point), wherever the error lies more
  than 1 ps from it;
- that the phase error is within 16 ps of threshold 3 at the placed edge
  and, less the phase step, at comparison 0, which guards the placement. The
  probe fails on the same bound;
- the size of the correction. Period k of div_clk after the enable runs on
  the P+I word set at reference edge k from code k-2, which the logic
  captured at edge k-1; period 1 runs on the code of the comparison before
  the enable, already in the capture register. The running sums of the
  periods from period 1 on, less the lock point's period, are set against
  those of Kp times each code plus the integrator's steps (Ki times the codes
  before), through the fitted fine gain (32 times the gain over 4.0 GHz
  squared, in s a unit). The ratio is the least-squares gain between the two
  sets of sums. Kp and Ki are the acquire gains, 1152 and 16 LSB of 2^-12 unit,
  which the loop model mirrors from rtl/. The lock point's period comes from
  the DCO's frequency over the 4 ns before the first div_clk edge, when the
  fine register holds the preset's whole units, plus the preset's fraction
  through the fitted gain. The ratio must lie strictly between 0.5 and 1.5. The
  modulator's dither cancels in each sum to within one unit. The ratio used to
  be the total alone, which a negative phase step can bring near zero (the
  loop first slows the DCO, then speeds it up).

## Comparison with the model

The model's agreement routine (model/agreement.py) gives the largest
difference between the model's phase error and the measured one, in percent
of the loop's own correction. The correction is the model's trajectory less
the same model run with both filter paths held at zero gain. The model starts
from each run's own state:

- settling run: from the preset, the measured phase error at comparison 0,
  the code already captured at the enable and the 1.0 MHz offset, in
  acquire, over the first 100 comparisons;
- ten cycles: from the preset, the measured error at comparison 0 and the
  code already captured at the enable, with the
  DCO's offset read before the enable (cycle_dco_before_ghz against the fit
  at the preset's whole units) and the reference edges as measured at the TDC pin;
- replay: the same start, but the model's TDC is left out. The run's own codes,
  the captured one first, drive the model's logic, DCO and divider in open
  loop, and the phase errors that result are compared cycle by cycle with the
  run's. The correction here is the replay less the same replay with the
  filter held.

The replay measures the DCO's gain and the loop's latency as the model has
them, and a code taken on the other side of a threshold cannot move it. Its
known answers are 0% for a run of the model itself, 50% and 100% for half and
twice the correction, 200% for a correction of the wrong sign, over 40% for a
DCO with half or twice the model's gain, and over 20% for a run with one more
cycle of latency or Kp off by 30 to 40% (tests/test_loop_compare.py). loop.model_error_pct is the worst of the three
comparisons. The held run drifts without
limit after a frequency step, so the settling comparison reads small once its
window is long. The ten cycles are the sensitive one. With the block figures of tests/cases/model_blocks_tt.json (model) and the loop's two cycles of latency, proportional gains of 0.7 and 1.4 times the logic's read 23 to 46% against the logic's own gain, over 50 fractions of the lock point from 0 to 0.98 and three dither seeds with a captured code of -1 or +1. The ss file gives 20 to 63% and the ff file 21 to 46%. This was a scratch scan with benches/loop.py's compare_cycles at commit 126bca7, not kept. At ss a gain of 0.7 reads exactly 20% at its best fraction, on the limit, so the ten cycles alone do not resolve a gain error of 30% there.

## Figures

| Figure | Meaning |
|---|---|
| loop.lock_faults | settling run not settled or not held, wrong counts (here and in the divider fit), codes of the wrong sign, a start out of lock, a correction outside its size |
| loop.power_mw | the IP's own supply over the ten cycles: bias, DCO, dividers, DTC, TDC and output buffer into the pin load |
| loop.model_error_pct | the worst of model_error_settling_pct, model_error_cycles_pct and replay_error_pct |
| loop.replay_error_pct | the ten cycles' codes replayed through the model's logic, DCO and divider in open loop |
| loop.cycles_step_ps | the ten cycles' phase step at comparison 0 (div_clk later when positive) |
| loop.cycles_clearance_ps | smallest distance of the model's predicted comparisons, from the probe's state, to the measured thresholds |
| loop.cycles_model_clearance_ps | the same for the model as compared, from the run's own state and reference edges |
| loop.cycles_probe_error_ps | the probe's phase error at comparison 0, before the step |
| loop.cycles_kp_error_pct | the smaller figure that Kp at 0.7 or 1.4 times the logic's reads in the model at the chosen step |
| loop.settle_cycles | comparisons from the enable to the settled stretch (-1 if not settled) |
| loop.correction_ratio | least-squares gain of the measured running correction of the div_clk periods over the expected one in the ten cycles |
| loop.cycle_dco_before_ghz | the DCO before the enable in the ten cycles |
| loop.fit_* | the fitted coarse code, frequency at fine 16, fine gain, coarse step, divider delay, restart figures, and the DTC's and inv_4's delays on the reference path |
| loop.cpu_minutes | CPU time of the bench's ngspice runs |

## Running it

`make loop CORNER=tt` runs the loop bench standalone in build/bench/tt and
plots the settling run to build/. Every simulation prints a line on stderr when
it starts and ends, with the minutes since the start. `make plots` writes
doc/lock_transient.png from that run. `--reread` judges again the data that a
run left in its folder, and chooses the phase step again from the probe's
data. `--fit FILE --settle-only` or `--cycles-only` repeats one of the two
runs on an earlier fit, the ten cycles with their probe.

## Results

Each column below is one loop bench run with the phase step and the replay
(`signoff sim signoff/bomrell.toml loop --corner C`, BOMRELL_THREADS=2), on
the drawn dco_core extracted and the other blocks on schematic. tt ran at
commit f63614c, and ss and ff at commit a6361b2, which changes no figure. CPU
minutes are the bench's ngspice time, as the bench prints it.

| Figure | tt | ss | ff |
|---|---|---|---|
| probe: error at comparison 0 (ps), captured code | -5.08, -3 | -5.13, -1 | -5.60, -3 |
| phase step (ps), clearance predicted, clearance of the model as compared (ps) | 6.00, 1.20, 1.22 | 5.20, 1.78, 1.74 | -12.00, 1.09, 1.09 |
| ten cycles: errors from the enable (ps) | 0.9 to 37.9 | 0.1 to 41.0 | -17.6 to 25.8 |
| ten cycles: codes | -1 1 3 5 7 9 9 9 9 | 1 1 3 5 7 7 9 9 9 | -7 -7 -7 -3 -1 3 5 7 9 |
| correction_ratio, lock_faults | 0.969, 0 | 0.939, 0 | 0.972, 0 |
| cycles_kp_error_pct | 27.27 | 33.33 | 25.00 |
| model_error_settling_pct | 0.82 | 1.29 | 0.93 |
| model_error_cycles_pct, replay_error_pct | 1.56, 1.56 | 6.44, 6.44 | 3.92, 3.92 |
| model_error_pct (limit 20) | 1.56 | 6.44 | 3.92 |
| power_mw | 29.96 | 26.56 | 33.63 |
| CPU minutes of the bench | 33.0 | 25.9 | 32.6 |

The row is met at every corner. No code of the ten cycles differed between the
model and the transistors, so the closed-loop and replay comparisons read the
same at each corner. The transistors' own errors kept 1.22, 1.01 and 0.88 ps
from the nearest threshold at tt, ss and ff. The fit, the thresholds and the
settling run are those of the table below, since the blocks and that run did
not change. The probe adds 3.6 to 4.9 minutes of wall time and a few CPU
minutes a corner (31.0 CPU minutes at ff without it, at commit bf4e50a).

Each column of the table below is the loop bench of the clean-clone CI run of commit ec937d4 (`signoff run signoff/bomrell.toml`, BOMRELL_THREADS unset, 5 threads), on the drawn dco_core extracted and the other blocks on schematic, with the TDC of the 1.13 stop line.

| Figure | tt | ss | ff |
|---|---|---|---|
| fit: coarse code, fine unit (MHz), coarse step (MHz) | 36, 0.6587, 9.553 | 52, 0.7425, 10.753 | 17, 0.5780, 8.245 |
| fit: divider delay (ps), div_clk rise (ps) | 47.4, 28.9 | 53.4, 38.8 | 122.8, 21.9 |
| fit: restart stop edge, restart lead (ps) | 6, 1360.5 | 6, 1505.2 | 6, 1262.1 |
| TDC thresholds (ps) | -13.76 to 23.37, t3 2.12 | -22.59 to 26.28, t3 -1.72 | -9.25 to 18.88, t3 2.75 |
| settling run: error at the enable (ps), settle_cycles | 58.22, 68 | 28.41, 90 | 36.98, 97 |
| ten cycles: errors from the enable (ps) | -5.1 to 36.0 | -5.1 to 40.3 | -5.6 to 26.3 |
| ten cycles: codes | -3 -1 1 3 5 7 9 9 9 | -1 -1 1 3 5 7 9 9 9 | -5 -3 -1 1 5 7 9 9 9 |
| cycle_dco_before_ghz | 4.000197 | 3.999958 | 4.000835 |
| correction_ratio | 0.985 | 0.910 | 1.014 |
| lock_faults | 0 | 0 | 0 |
| power_mw | 29.97 | 26.56 | 33.63 |
| model_error_settling_pct, model_error_cycles_pct | 0.82, 3.21 | 1.29, 8.83 | 0.93, 15.34 |
| model_error_pct (limit 20) | 3.21 | 8.83 | 15.34 |
| CPU minutes of the bench | 24.1 | 21.3 | 27.2 |

In that run the row was met at every corner. At ff the ten cycles read 15.34%, against 5.57% in the CI run of commit b3b1f07 with the TDC of the 1.2 stop line. Read again from that run's own data with compare_cycles (a scratch script, not kept), the model and the transistors agree within 0.3 ps up to the fourth comparison, whose error is 6.5 ps on transistors and 6.8 ps in the model, on either side of threshold 4 (6.75 ps, known to ±0.25 ps from the tdc bench's bracket). The transistors read code +1 and the model +3, and that one code leaves the trajectories 1.1 ps apart against a correction of 7.2 ps over the ten cycles. With threshold 4 at 6.9 ps, inside the bracket, the same comparison reads 5.76%. The figure at ff is therefore one code taken on the other side of a threshold within the TDC bench's resolution, not a gain error; the smaller step puts the thresholds closer together, and the correction over ten cycles at ff is the smallest of the three corners. The phase step and the replay above were added for this, and the loop bench rerun at commit bf4e50a gave the same 15.34% at ff. Its data, read again with compare_replay (a scratch script, not kept), give 5.76% in the replay.

The CI run of commit 4cf785c, on the schematic dco_core with its wire-load
estimates, the plain first-order modulator and the old bench (200 comparisons,
a probe run and a 20 ps phase step judged against the step's peak), read
settle_cycles 84, 42 and 87, model_error_settling_pct 5.33, 2.68 and 3.80,
model_error_cycles_pct 13.16, 17.17 and 12.99, correction_ratio 0.878, 0.934
and 0.924, a power of 24.15 mW at tt and 83.1, 72.9 and 88.9 CPU minutes. The
DCO, the modulator and the figures' definitions have changed since, so only the
power compares like for like, and it moved by 0.01 mW at tt. settle_cycles
moved by 6, 43 and -2 comparisons with the new DCO and modulator. The settling run is the same deck stopped earlier, so its trajectory up
to comparison 144 is what the 200-comparison run would give, and settle_cycles
can only change through the DCO and the logic. At tt the settling run took
2344 s of ngspice time for 69,033 accepted points (about 460 a comparison) on a
machine with a load of 10 to 15, and the ten cycles 2319 s.

doc/lock_transient.png shows the settling run at tt of the CI run of commit
ec937d4 (144 comparisons, DCO fitted on the extracted core), drawn by `python3 benches/plot_loop.py --corner tt
--data .../loop/tt/settle/settle.dat --out doc/lock_transient.png`.
