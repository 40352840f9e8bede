# Closed loop

The loop is checked at each corner by two command benches that share one
script, benches/loop.py. Both take their cells from signoff's netlist at the
corner and run the logic as RTL in d_cosim. The `model` bench measures the
blocks that the loop model needs and runs the model. The `loop` bench measures
what the comparison with the model needs, then runs a settling run with a
behavioural DCO and divider around the transistor TDC and ten reference cycles
with every analog block on transistors. A closed loop with every block on
transistors for the whole acquisition would take several hours a corner.

## Block figures

Both benches measure the blocks at the corner. Up to five ngspice runs go at
once (`--threads`, or BOMRELL_THREADS), four on the DCO and divider fit and one
on the other decks. The DCO, divider, TDC and restart runs are shared: when the
model and loop benches (or the tuning bench) ask for the same deck on the same
cells in one build, it runs once and the others copy its folder
(doc/cpu_budget.md).

| Run | Result | Bench |
|---|---|---|
| DCO at fine 16 (with the tank's stress nodes), 0 and 32 on the corner's usual lock code, and at fine 16 on the next code, side by side; again on a code moved by the measured coarse step until fine 16 is within half a step of 4.0 GHz (at most four rounds) | lock coarse code, frequency at fine 16, fine gain (f32 - f0)/32, coarse step | both |
| divider chain (CML /2, TSPC /2, TSPC /8, loaded by the TDC) from a 4.0 GHz drive | divider delay and count | both |
| benches/tdc.sp at the corner | the eight TDC thresholds | both |
| benches/restart.sp at the corner | the first div_clk edge after the restart | model |
| phase_noise.measure() | DCO phase noise | model |

The DCO runs come from benches/dco_sim.py. A project deck is run with the
corner's header and netlist in place of its own model and cell lines. The
divider fit reads the chain's first three div_clk edges after its reset. The
loop bench leaves out the restart deck and the phase noise, which only the
model's lock and jitter figures need, and the model's default restart error
stands in for its trajectories, which start after the restart.

## Model bench

The model bench hands the block figures to the loop model (model/loop_model.py)
and prints its figures: model.jitter_ps, model.bandwidth_mhz,
model.peaking_db, model.lock_us and the others that the model gives
(doc/model.md). It prints the fit as well (fit_*).

## Settling run

The behavioural DCO is a phase integrator. Its node `lead` holds div_clk's lead
on an ideal 125 MHz clock in ps, and it integrates the fitted frequency of the
fine count that the logic drives. The behavioural divider turns that phase
into div_clk edges, delayed by the fitted divider delay. Each clock reaches the
transistor TDC through one inv_2 with 3 fF of wire and the logic through an
inverter of its own, and the TDC outputs carry the capture flops' load, as in
the TDC's threshold deck. The thresholds that the model takes from that deck
then hold in the settling run too. A first run with two inverters (inv_2 and
inv_4) ahead of the TDC settled about 5 ps away from the threshold deck's lock
point.

The logic leaves reset in manual mode with the fitted coarse code, the
integrator preset on the fitted lock point, one bias-wait cycle and one
restart cycle. The DCO runs 1.0 MHz slow against
that point, and the start phase is chosen so that div_clk is about 40 ps late
when the loop enable rises. The run goes on for 200 comparisons after the
enable. Comparison 0 is the reference edge at which the enable rises, whose
code is the first to move the filter. Per comparison the bench reads the phase
error at the TDC pins, the code and the integrator.

The run must reach abs(code) <= 1 and hold it to its end, for 64 comparisons
at least. settle_cycles is the first comparison of that stretch, counted from
the enable.

The run is made at ngspice's default reltol of 1e-3, the TDC bench's own
setting, with a largest step of 50 ps, the TDC bench's limit (see
doc/cpu_budget.md).

## Ten cycles on transistors

Every analog block is on transistors (bomrell_analog with the bias block, the
DCO, the divider chain, the TDC and the output buffer into the serializer pin
load), and the logic drives the codes through kit buffers. The logic starts
from the fitted coarse code and preset, and the code pins are held at the
preset through the operating point. Until the divider restart the logic only
counts reference edges, so the first six come 2 ns apart and the rest 8 ns
apart. div_rst then falls on the fifth edge after the release of rst_n (11 ns),
and the first div_clk edge comes near 19 ns, when the bias has settled. A probe
run of 25 ns finds that edge, and the reference edges of the second run are
placed on it, so the start in lock holds by construction. From comparison 4 on
the reference edges come 20 ps early, which makes div_clk 20 ps late.

The run checks:

- that every div_clk period holds exactly 32 DCO cycles (a missing edge counts
  as a wrong count);
- that every code has the sign of the measured phase error wherever that error
  is larger than 6 ps;
- that the phase error before the step is within 16 ps;
- the size of the correction. Each div_clk period runs on the fine count set at
  the reference edge that opened it. The change of the periods after the step
  against their mean before it is set against the change that the fine counts
  give through the fitted fine gain (32 times the gain over 4.0 GHz squared, in
  s a unit). The ratio must lie strictly between 0.5 and 1.5, and the phase
  error must shrink after the step. In lock the fine count moves by Kp times
  the code plus the modulator's dither, so the fine count carries the expected
  correction with its dither.

## Comparison with the model

The model's agreement routine (model/agreement.py) gives the largest
difference between the model's phase error and the measured one, in percent
of the model's peak. The model starts from each run's own state:

- settling run: from the preset, the measured phase error at comparison 0 and
  the 1.0 MHz offset, in acquire, over 200 comparisons;
- ten cycles: from the preset and the first measured error, with the DCO
  offset read from the periods before the step, and the same 20 ps step.

loop.model_error_pct is the worse of the two.

## Figures

| Figure | Meaning |
|---|---|
| loop.lock_faults | settling run not settled or not held, wrong counts (here and in the divider fit), codes of the wrong sign, a start out of lock, a correction outside its size |
| loop.power_mw | the IP's own supply over the ten cycles: bias, DCO, dividers, TDC and output buffer into the pin load |
| loop.model_error_pct | the worse of model_error_settling_pct and model_error_cycles_pct |
| loop.settle_cycles | comparisons from the enable to the settled stretch (-1 if not settled) |
| loop.correction_ratio | measured over expected change of the div_clk period after the step |
| loop.fit_* | the fitted coarse code, frequency at fine 16, fine gain, coarse step and divider delay |
| loop.cpu_minutes | CPU time of the bench's ngspice runs |

## Running it

`make loop CORNER=tt` runs the loop bench standalone in build/bench/tt and
plots the settling run to build/. Every simulation prints a line on stderr when
it starts and ends, with the minutes since the start. `make plots` writes
doc/lock_transient.png from that run. `--reread` judges again the data that a
run left in its folder, and `--fit FILE --settle-only` repeats the settling
run on an earlier fit, for example with other `--settle-options`.

## Results

From the `signoff run` of a clean-clone `.ci/run` on commit 4cf785c
(schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| fit: coarse code, fine unit (MHz), coarse step (MHz) | 36, 0.6707, 9.994 | 51, 0.7550, 10.530 | 16, 0.5752, 8.690 |
| fit: divider delay (ps), div_clk rise 10-90% (ps) | 47.4, 28.9 | 53.5, 38.8 | 122.8, 21.9 |
| TDC thresholds, threshold 3 (ps) | -1.11 | -6.29 | 0.78 |
| settling run: error at the enable (ps), settle_cycles | 34.0, 84 | 57.1, 42 | 43.7, 87 |
| ten cycles: errors after the step (ps) | 17.9 to 8.1 | 23.4 to 13.3 | 11.4 to -5.7 |
| correction_ratio | 0.878 | 0.934 | 0.924 |
| count, sign, start and correction faults | 0 | 0 | 0 |
| lock_faults | 0 | 0 | 0 |
| power_mw | 24.15 | 21.16 | 27.40 |
| model_error_settling_pct, model_error_cycles_pct | 5.33, 13.16 | 2.68, 17.17 | 3.80, 12.99 |
| model_error_pct (limit 20) | 13.16 | 17.17 | 12.99 |
| CPU minutes of the bench | 83.1 | 72.9 | 88.9 |

Before the divider's output buffer was tapered (run of commit c617645), the
ten cycles gave 16.26%, 19.52% and 25.82%, because div_clk reached the TDC with
a slower edge than in the TDC bench and the transistor TDC read 3 to 7 ps low
against the thresholds that the model takes (doc/failures/loop.md).

doc/lock_transient.png shows the settling run at tt of that CI run, drawn by
`python3 benches/plot_loop.py --corner tt --data .../loop/tt/settle/settle.dat
--out doc/lock_transient.png`.
