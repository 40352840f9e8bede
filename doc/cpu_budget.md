# CPU budget

ngspice's time per step on the whole DCO deck sets the CPU time of every transistor bench, so we timed it first and sized the benches from it.

## Measured

The deck is analog/dco.sp with the bias block, 50 µA into iref, codes through 1 kΩ, core 0's taps into cml_div2 and core 2's into outbuf, trap method, one thread, made by benches/dco_sim.py. Step counts and times are ngspice's own `rusage all` figures. Every run shared the 8 cores with other jobs (load average 4 to 6), so the times may read high by a few tens of percent.

| Deck | Run | Steps a cycle | Time points | Transient time (s) | Time a step (ms) | Frequency (GHz) |
|---|---|---|---|---|---|---|
| first bank | ss, coarse 30, fine 16, 12 ns | 50 | 2420 | 52.0 | 21.5 | 3.8614 |
| first bank | ss, coarse 30, fine 16, 12 ns | 200 | 9620 | 184.2 | 19.1 | 3.8658 |
| first bank | tt, coarse 0, fine 0, 8 ns (tuning bench) | 50 | 1620 | 35.5 | 21.9 | 3.8177 |
| present bank | tt, 21 runs of 8 ns (tuning bench) | 50 | 1620 each | 25.4 mean | 15.7 | 3.69 to 4.32 |

The step costs about 16 ms on the present deck. It holds 280 PSP devices and 144 rppd, and the coarse bank's shared drivers and drain-only bits removed 132 PSP devices against the first bank (412), which took a quarter off the step. ngspice spends about 88% of a run loading the matrix, that is evaluating the devices, so the device count sets the time. No step was rejected. At 50 steps a cycle the trap method reads the frequency 0.12% (4.5 MHz) low against 200 steps a cycle. The offset is the same for neighbouring codes, so the steps the tuning bench reports are not affected, but its band edges read about 4.5 MHz low.

## Matrix solver

We compared the default solver (Sparse) with `.option klu` on the same transient, run in pairs at the same time so that both saw the same load.

| Deck | Run | Sparse (s) | KLU (s) | Frequency difference |
|---|---|---|---|---|
| first bank | tt, coarse 30, fine 16, 8 ns | 38.5 | 35.5 | 6e-11 |
| present bank | tt, coarse 36, fine 16, 8 ns, first pair | 25.2 | 23.9 | 6e-13 |
| present bank | the same, second pair | 20.9 | 23.8 | 6e-13 |

KLU agrees with Sparse to within 1e-10, but it only shortens the factor and solve steps, which take 7% to 10% of a run (2.6 s against 4.1 s in the first pair). The gain is smaller than the spread between runs, so the decks keep the default solver. `dco_sim.measure(..., solver="klu")` repeats the comparison.

## Settling run

The settling run of the loop bench holds the transistor TDC (337 PSP devices),
a behavioural DCO and divider, kit inverters and the logic in d_cosim. We
profiled 14-cycle cuts of it at tt, two at a time, with ngspice's `rusage all`
(scratch decks made by loop_decks, the old settling deck's start, schematic).

| Cut | Time points | Rejected | Iterations | Time (s) |
|---|---|---|---|---|
| reltol 1e-4, step limit 100 ps (the old setting) | 11953 | 3269 | 40851 | 162 |
| the same with trtol=1 | 11953 | | 40851 | 161 |
| reltol 1e-4, step limit 400 ps | 11241 | | 39224 | 182 |
| reltol 1e-3 (default), step limit 100 ps | 5493 | | 20102 | 95 |
| reltol 1e-3, div_beh edges three times slower | 5441 | | 19822 | 95 |

About 90% of the time goes to loading the matrix. XSPICE cuts trtol to 1 for
its A devices by itself, so the trtol option changes nothing. The step limit and
the divider's edges hardly matter, and the tolerance halves the points. The
settling run now uses reltol 1e-3, the TDC bench's own setting, with the TDC
bench's 50 ps step limit. A 400 ps limit stopped the settling run at ss on
"Timestep too small" at 1.04 us in the clean-clone CI run of commit 972a337,
after 37 minutes (47,318 points accepted and 20,332 rejected), the same stop
that the TDC bench met at that limit; a standalone rerun at ss with the 50 ps limit ran
through in 37.9 minutes on a partly loaded machine.

The whole settling run (210 reference cycles, tt, schematic, fit of the run
below) then took 2252 s of ngspice time: 85,855 accepted and 36,166 rejected
time points and 457,936 iterations, that is 409 accepted points a cycle. About
176 of them fall in the 1.5 ns after the rising clock edges and about 218 in the
3 ns after the falling edges, where the short cuts had only 1 ns of activity.
The run is therefore 2.3 times the cost that the cuts promised, and it sets the
loop bench's wall time. The next settling run, with the TDC driven as in its
threshold deck (`--fit FIT --settle-only`, tt), took 2472 s, and its bench
process counted 38.1 CPU minutes.

The comparison of the old and new tolerance on the whole settling run
(`python3 benches/loop.py --bench loop --fit FIT --settle-only --settle-options
"method=trap reltol=1e-4" --settle-max-step 100e-12`) was stopped after 30
minutes of CPU to free its slot, so it is not recorded. The 14-cycle cuts at the
two tolerances gave the same codes for ten comparisons and the same lead to
0.002 ps, then one decision that differed where the phase error sat on a
threshold.

## Settling run options tried

Before the shared runs we cut the settling run to 20 comparisons at tt and ran
it four ways at once on the CI run's fit (scratch runs, schematic, the same
machine): the present trap method took 365 s, the gear method 467 s, trap with
vntol 1e-5 and abstol 1e-11 336 s, and trap with XSPICE's forced trtol lifted
back to 7 (`set xtrtol=7`) 169 s. The last moved the phase error at the loop
enable by 2.7 ps and changed a code, and the tolerances moved it by 0.3 ps, so
the settling run keeps its options.

## Divider fit

The divider fit reads the divider chain's first div_clk edges. In the run at tt
(48 ns, ngspice's default tolerances) the delay of every edge from the first at
9.79 ns to the fifth was 41.83 ps with 32 counts in every period, so the fit now
reads from 6 ns and stops at 30 ns, which takes 18 ns off the run and moves the
delay by less than 0.01 ps.

## Loop and model benches at tt

Run with `BOMRELL_CORNER=tt python3 benches/loop.py --bench loop --threads 2`
(schematic) on a machine with a load of 8 to 11 on its 8 cores, so the times
may read high by a few tens of percent. Times are from the bench's progress
lines or ngspice's `rusage`.

| Run | Minutes |
|---|---|
| DCO fit, 7 runs of 15 ns | 0.5 to 1.0 each, 5.3 in all |
| divider fit, 48 ns (30 ns now) | 4.1 |
| TDC threshold deck | 4.5 |
| restart deck (model bench only) | 2.6 |
| settling run, 210 cycles | 37.5 |
| probe, 44 ns of every block on transistors (12.9 s a ns) | 9.5 |
| loop model in Python (model/loop_model.py run() on this fit) | 3.2 |

The phase-noise run of the model bench took 9.0 minutes at tt and 9.2 at ss
(pn_kicks, ngspice's `rusage`, phase-noise bench development runs). The settling
run's bench process counted 33.2 CPU minutes against 37.5 of ngspice's elapsed
time.

The loop model now spreads its runs over four forked processes, with the same
figures to the last bit (doc/model.md). On the block figures of a loop-bench
fit at tt (schematic), `python3 model/loop_model.py BLOCKS` took 122 s alone and
40 s with `--workers 4`, for 128 CPU seconds against 120, with a load of 6 to 8
on the machine. In a standalone model bench at tt (`python3 benches/loop.py
--bench model --threads 3`, commit 16599cc) its "loop model" step took 0.5
minutes. The model bench's `cpu_minutes` now include these processes,
about 2 CPU minutes a corner, beside its ngspice runs.

## CI budget

Minutes a corner, from the runs above, except where marked as an estimate.

| Bench | Runs a corner | CPU minutes a corner | Three corners |
|---|---|---|---|
| loop | DCO fit (7), divider fit, TDC deck, settling run (210 cycles), probe (25 ns) and ten transistor cycles (104 ns, estimate from the probe's 12.9 s a ns) | about 80 (fit 12, settling 38, probe 5, cycles 22) | 240 |
| model | DCO fit (7), divider fit, TDC deck, restart deck, phase noise, model | about 30 | 90 |
| tuning | 17 DCO runs of 15 ns (signoff-bias runs at tt and ff) | 15 tt, 14 ff | 44 |
| tdc | threshold deck | 4.5 | 14 |
| tdc, mismatch | 10 samples at tt | 45 | 45 |
| divider, restart, outbuf | no DCO on transistors | about 3 each (estimate) | 27 |
| startup, spread, spur, dcc, faults | not built | about 60 (estimate from the DCO step) | 60 |
| total | | | about 520 |

About 520 CPU minutes spread over 8 cores take a little over an hour, and the
loop bench at one corner (fit, then the settling run of 38 minutes beside the
probe and ten cycles of about 27) takes about 42 minutes of wall time with three
threads. Both miss the 45-minute CI aim and the 30-minute aim for the loop
bench. The settling run's activity after the falling clock edges is the next
thing to cut, and the model and loop benches measure the same blocks twice,
because benches share no results.

The clean-clone `.ci/run` of commit 972a337 took 85 minutes of wall time and
507 minutes of user CPU on 8 cores. Its loop bench printed 84.4 (tt) and 88.8
(ff) CPU minutes, its model bench 27.7, 26.9 and 28.1 (tt, ss, ff), and the
fault check's rerun of the logic bench took 12 minutes. Under that load the DCO
fit alone took 15 minutes a corner against 5 on a quiet machine.

## The CI runs of commits a405671 and c617645

With the shared runs, the lower priority and the logic bench split over four
Icarus processes, the clean-clone `.ci/run` of commit a405671 took 74 minutes of
wall time and 525 minutes of user CPU on 8 cores, and ended in SIGNOFF FAIL
because the circuit fault's model bench stopped at ss (doc/failures/model.md).
With that mended, the run of commit c617645 took 64.5 minutes and 457 CPU
minutes and ended in SIGNOFF OPEN: 2 minutes for the unit and RTL tests, 52 for
the rows and 12 for the two faults. The table gives each bench's start and end
in the run of c617645, in minutes from the start of the rows, read from its run
folder, and the CPU minutes that the command benches print (their own ngspice
runs only, so a run that a bench copies from another counts where it ran). The
TDC and restart benches are signoff's own decks and print no CPU time, and the
outbuf bench did not run, because no row uses it.

| Bench | Corner | Start | End | CPU minutes |
|---|---|---|---|---|
| loop | tt, ss, ff | 0 | 41.6, 37.4, 41.9 | 77.0, 68.4, 82.6 |
| model | tt, ss, ff | 0 | 34.2, 34.2, 34.4 | 12.7, 12.6, 12.8 |
| tuning | tt, ss | 0 | 37.2, 35.8 | 12.8, 12.0 |
| tuning | ff | 34.2 | 46.7 | 11.8 |
| tdc | tt, ss, ff | 34.2 to 35.8 | 39.4 to 41.3 | |
| tdc | 10 samples at tt | 37.2 to 45.3 | 42.8 to 51.7 | |
| divider | tt, ss, ff | 45.6 to 47.1 | 47.6 to 49.2 | 2.0, 1.5, 1.8 |
| logic | | 47.6 | 50.7 | |
| restart | tt, ss, ff | 47.6 to 48.4 | 50.0 to 50.7 | |

- The loop bench's settling run started about 3 minutes into the run and took
  34.5 to 39 minutes at the three corners, against 37.5 on a quiet machine. It
  sets the floor of the rows, and the ten transistor cycles with their probe
  (about 30 CPU minutes a corner) run beside it.
- signoff runs at most eight benches at once, and it starts them in the order of
  the locked rows. The loop, model and tuning benches hold all eight places for
  the first 34 minutes, so the TDC bench and its ten mismatch samples (about 6
  minutes each) only start then, and they set the last ten minutes.
- The faults run after the rows. The circuit fault reruns the model bench at
  three corners on a changed DCO, so its DCO runs and its phase noise (about 10
  minutes) run again, while its TDC, divider and restart runs are copied from
  the rows'.

The aim of 45 minutes is not met. The run used 457 CPU minutes, which is 57
minutes of 8 busy cores, and the three settling runs (about 110 CPU minutes)
cannot start before the fit. Next in line are the probe of the ten cycles
(about 5 minutes a corner, which a stop and resume of one run would save) and
the TDC bench's nominal runs (the same deck as the fit's). The phase-noise run
now starts its kicks at 30 ns instead of 20 (doc/failures/model.md), which adds
about a quarter to it and to the fault check's model bench. With the later kicks
the model's figures at tt moved from 0.700 to 0.697 ps of jitter and from 0.59
to 0.65 dB of peaking, the largest change, because the probe runs carry the DCO's
noise.

## The CI run of commit 4cf785c

With the TDC and restart benches sharing their nominal runs, the loop model on
four worker processes and the divider's new output buffer, the clean-clone
`.ci/run` of commit 4cf785c took 69.8 minutes of wall time and 497 minutes of
user CPU on 8 cores, and ended in SIGNOFF OPEN on both configurations: 2
minutes for the unit and RTL tests, 54.8 for the rows and 13.5 for the two
faults. Times are in minutes from the start of the rows, read from the run
folders as before. The TDC and restart benches are now command benches, and a
nominal run that they copied shows 0.0 CPU minutes.

| Bench | Corner | Start | End | CPU minutes |
|---|---|---|---|---|
| loop | tt, ss, ff | 0 | 46.4, 43.0, 47.2 | 83.1, 72.9, 88.9 |
| model | tt, ss, ff | 0 | 36.8, 35.9, 36.8 | 16.6, 17.2, 16.6 |
| tuning | tt, ss | 0 | 40.7, 39.6 | 14.5, 13.6 |
| tuning | ff | 35.9 | 50.9 | 13.5 |
| tdc | tt, ss, ff | 36.8 | 36.8 | 0.0 (copied) |
| tdc | 10 samples at tt | 36.8 to 47.2 | 44.7 to 54.7 | 6.2 to 7.9 each |
| divider | tt, ss, ff | 48.0 to 50.2 | 50.2 to 52.8 | 2.2, 2.2, 2.3 |
| restart | tt, ss, ff | 51.0 | 51.0 | 0.0 (copied) |
| logic | | 50.9 | 54.8 | |

- The shared TDC and restart runs took about 28 CPU minutes out of the rows, as
  measured in their `signoff sim` runs, but the rows ended 3 minutes later than
  in the run of c617645. The settling runs took 39.9 to 43.7 minutes against
  34.5 to 39, and the loop, tuning and divider benches' CPU times rose by 7% to
  47% for the same runs, so the machine ran each process more slowly than
  before. The model bench's rose by 31%, about 2 minutes of it its worker
  processes. The load average read 13 to 17 at three looks during the first 35
  minutes.
- The model bench's lane waited 28 minutes for the TDC thresholds that the loop
  bench ran at the lower priority, so the model benches kept their three places
  until 36 minutes, and the TDC samples started only then, as before.
- The fault check took 13.5 minutes against 11.7. The faulted model bench's phase
  noise took 9.0 to 10.4 minutes beside the logic fault's four Icarus processes.

The 45-minute aim is out of reach with the rows as they stand. The settling run
(200 comparisons after the loop enable on the transistor TDC, at the TDC
bench's tolerances) cannot start before the DCO and divider fit of about 3
minutes and takes 37.5 minutes on a quiet machine, so the rows cannot end
before about 41 minutes. signoff runs the faults after the rows, and the circuit
fault's model bench needs its DCO runs (1.6 to 2.7 minutes) and its phase noise
(7 to 10 minutes) again. With the 2 minutes of unit and RTL tests this gives a
floor of about 52 minutes on an idle machine, and the rows' 400 to 430 CPU
minutes (the runs' totals less the faults' benches) keep the 8 cores busy for
about 50 minutes. The best run so far is that
of c617645, at 64.5 minutes.

Note that `signoff sim` empties its output folder on every call, so the three corners of the tuning bench must run in one call for benches/plot_tuning.py to find them together.

## Shared runs and priority

The model and loop benches measure the same blocks at a corner, and the tuning bench runs the
same DCO decks at the lock code, so a signoff run used to simulate them two or three times. In
the clean-clone CI run of commit 972a337 the model and loop benches each spent about 15 minutes
on their own copy of the fit before anything else could start. Three changes followed.

- A run that a bench marks as shared (every DCO run, the divider fit, the TDC thresholds and the
  restart deck) is keyed by what ngspice reads: the deck's own lines, the kit's files by path and
  section, the start-up file, the ngspice binary, and of the project's included files the lines
  outside subcircuits and the subcircuits that the deck reaches. The first bench to ask runs it
  under a file lock in build/spice-cache, and the others copy its folder and write `shared_from`
  beside the copy. A failed run is never stored. A change to a cell that a deck does not reach
  leaves its key alone, so a planted fault in one block reruns only the decks that hold it.
- The lock code search starts from the corner's usual code and moves by the measured coarse step.
  Its four runs (fine 16 with the tank's stress nodes, fine 0 and 32, and the next code at fine
  16) are the tuning bench's own, and run side by side. The fine gain is taken over the whole
  bank, (f32 - f0)/32, which read 0.6707, 0.7550 and 0.5752 MHz in the CI run's tuning bench
  against 0.6707, 0.7550 and 0.5752 MHz from the old fit's (f24 - f8)/16 at tt, ss and ff, so
  no model figure moves.
- Runs that nothing waits for (the TDC thresholds, the restart deck, the phase noise and every
  tuning run) start at nice 10, so that the settling run and the fit it waits for keep their
  cores when the machine is full.

In a standalone pair of `signoff sim ... model` and `... loop` runs at tt (commit a2fd083, the
tuning bench beside them), the loop bench's settling run started 4.4 minutes after the start,
against 14.9 minutes in the CI run, and the model bench took five of its seven block runs from the
loop bench's.

## TDC and restart benches

The TDC and restart benches are command benches. benches/project_deck.py runs
benches/tdc.sp or benches/restart.sp through `loop.run_project_deck` under the
loop bench's own run names (tdc_thresholds, restart_error), with signoff's
header and netlist, so the run is keyed exactly as in the loop and model benches
and a corner's nominal run is simulated once, by whichever bench asks first. The
script prints every `name = number` line of the deck's log as ngspice printed
it, and exits non-zero when the run fails, a figure reads failed, or a figure
that a row reads (step_ps, first_edge_abs_ps) is missing. A mismatch sample's
header holds the mismatch sections and the sample's seed, so every sample has
its own key and runs.

We ran `signoff sim -j 3 signoff/bomrell.toml tdc --corner tt` (nominal and ten
samples, schematic) and `signoff sim signoff/bomrell.toml restart --corner tt,ff`
with the deck benches and then with the command benches, on the same tree.

- Every figure line of every run (tt, the ten samples, restart at tt and ff)
  was identical, and the eleven TDC runs gave eleven different sets (step_ps
  7.0 to 9.5 ps over the samples against 7.375 at tt).
- The command benches printed 6.7 CPU minutes for the nominal TDC run, 6.3 to
  7.5 for each sample, and 2.4 and 2.5 for restart at tt and ff.
- A second call of each copied its nominal runs from build/spice-cache
  (`shared_from` in the run folders, 0.0 CPU minutes, 2 s).
- The key of the TDC run at tt (5586bbc7120d58cd637283ef) is the one that the
  same deck gets with the model bench's header and nine-cell netlist at tt,
  and the key of the restart run at tt (e405377526114b5a39e4f165) the one it
  gets with the divider bench's eight-cell netlist at tt.

In a whole run the model bench and the TDC and restart benches therefore run
each nominal deck once a corner, which saves about 7 CPU minutes of TDC and 2.5
of restart a corner, about 28 for the three corners. The ten mismatch samples
still run, about 7 CPU minutes each.
