# CPU budget

ngspice's time per step on the DCO deck sets the CPU time of every transistor bench. The drawn core's C-extracted netlist (about 1,500 capacitors, and the cross-coupled pairs simulated finger by finger) costs about 1.5 times the schematic's a step (a 4 ns DCO deck at tt, 15.3 s against 10.1 s). KLU runs the same deck in about 0.75 to 0.85 of the default solver's time, and the loop benches' whole-loop decks are on it as well. The phase-noise bench's kicks start at 16 ns instead of 30 now that the coarse bank settles.

## Last CI run

The clean-clone `.ci/run` of commit 94afbfd (empty HOME, 8 cores) started both signoff configurations at 01:14. signoff/dco_core.toml ended with SIGNOFF PASS in about 12 minutes. The rows of signoff/bomrell.toml took 74.7 minutes (4481 s) and its three faults 17.6 more (1053 s), and the whole `.ci/run` ended with exit 0 after 94.4 minutes (5666 s). Start and end are minutes from the start of the rows, read from the run folders' times; CPU minutes are those that the command benches print (the deck benches print none).

| Bench | Corners | Start | End | CPU minutes a corner |
|---|---|---|---|---|
| loop | tt, ss, ff | 0 | 34, 31, 35 | 56.2, 49.9, 62.6 |
| model | tt, ss, ff | 0 | 44, 43, 43 | 25.6, 25.3, 25.5 |
| tuning | tt, ss | 0 | 39, 40 | 19.8, 23.9 |
| tuning | ff | 31 | 52 | 22.8 |
| tdc | tt, ss, ff, 10 samples at tt | 34 | 48 | |
| divider | tt, ss, ff | 46 | 50 | 2.3, 2.1, 2.4 |
| spur | tt, ss, ff | 48 | 74, 72, 74 | 24.4, 22.9, 24.5 |
| startup | tt, ss, ff | 48 | 50, 50, 52 | 4.1, 4.0, 4.3 |
| spread | 10 samples at tt | 52 | 56 | |
| restart | tt, ss, ff | 54 | 57 to 58 | |
| logic | tt | 54 | 58 | |
| faults | three (tuning, start-up and logic benches on patched copies) | 75 | 92 | |

## Reading

- The command benches printed about 400 CPU minutes; with the deck benches and the faults the run needs about 500, about 63 minutes of 8 busy cores. It took longer because signoff starts the benches in the order of the rows in the limits file: the spur bench, a chain of about 25 minutes (a lock search, then one 118 ns run of the whole loop), started only at 48 minutes, and from 58 to 74 minutes its three runs were all that ran.
- The runs that the loop and model benches start at nice 10 (the TDC thresholds, the divider restart and the phase-noise run) waited behind the normal-priority runs: the TDC thresholds took 33 minutes of wall time for about 4 of CPU, and the model benches, which wait on the phase-noise run, ended at 43 to 44 minutes.
- The run is inside the landing limit of 120 minutes but over the review's 80 and far from the specification's aim of 30 minutes (open item ci_time). The cuts that remain are the spur bench's chain (its lock search and long run), a priority that does not starve what a bench waits for, and the extracted netlist's cost a step.
- Since that run the fine-bus fault reruns the model bench again, as one circuit fault must move a row of the model: about 25 CPU minutes a corner against the tuning bench's 20 to 24, and a chain of about 20 minutes (model bench on a patched copy at tt, ss and ff side by side, commit 8cfb48f). No whole CI run was made of it.
- The logic bench now also runs the duty trim's cases, seven groups that took 249 s together. With one process at a time the whole bench took 20.2 minutes of wall time and 19.5 CPU minutes on a machine loaded to about 6 or 7 (commit aa315ef). No whole CI run was made of it.
- The duty bench (dcc) runs eight mismatch samples at each of tt, ss and ff, one 84 ns transient a sample. `signoff sim -j 2` took 11.2, 10.2 and 10.7 CPU minutes at tt, ss and ff, 1.27 to 1.40 a sample and about 32 for the three corners (commit 5a2570e, Duty-cycle corrector note, Results). No whole CI run was made of it.

Since that run the model bench starts its phase-noise kicked runs at once and at normal priority, as two runs of alternate kicks on two workers of their own, and every other run shares the remaining workers (Loop model note, Run order). None of the loop and model benches' runs is lowered any more, and only the tuning bench still runs at nice 10. At tt (`BOMRELL_THREADS=3 signoff sim signoff/bomrell.toml model --corner tt --out build/ci/model_tt_split`, the two kicked runs of commit e6705ad) the bench ended after 13.1 minutes and 31.9 CPU minutes, against 44.1 minutes and 25.6 CPU minutes in the CI run. Its kicked runs took 7.3 and 7.4 minutes, where the one kicked run took 11.4 at normal priority and 35.1 at nice 10. With one kicked run the bench printed the CI run's figures to the last digit, and with two the phase-noise curve moved by 0.02 dB at most and the peaking by 0.035 dB, inside the curve's own error. At ss the bench ended after 13.6 minutes and 27.5 CPU minutes against 43.0 and 25.3, with the curve 0.09 dB lower at 1 MHz and the bandwidth 0.026 MHz higher, also inside the curve's error. The spur bench now starts its 118 ns run at once, at the corner's usual lock code, beside its lock search, and at tt it ended with that run after 26.3 minutes with the CI run's -55.52 dBc at tap 2. In the fault phase the fine-bus fault moves the fit at tt to code 37, which now costs the model bench one DCO round before its kicked runs start again. No whole CI run has been made of these changes.
