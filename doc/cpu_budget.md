# CPU budget

ngspice's time per step on the DCO deck sets the CPU time of every transistor bench. The drawn core's C-extracted netlist (about 1,500 capacitors, and the cross-coupled pairs simulated finger by finger) costs about 1.5 times the schematic's a step (a 4 ns DCO deck at tt, 15.3 s against 10.1 s). KLU runs the same deck in about 0.75 to 0.85 of the default solver's time, and the loop benches' whole-loop decks are on it as well.

## Last CI run

The clean-clone `.ci/run` of commit 8d1fb9d (empty HOME, 8 cores) ended with exit 0 after 52.5 minutes (3148 s) and 377 CPU minutes. signoff/dco_core.toml ended with SIGNOFF PASS, and signoff/bomrell.toml with SIGNOFF OPEN, with tdc_step_mismatch at ss the only failing row. Its rows took 42.2 minutes (spec, 2530 s) and its three faults 9.1 more (544 s). Start and end are minutes from the start of the rows, read from the run folders' file times in the run of commit 136422b, which ran the same benches 1.7 minutes slower. CPU minutes are those that the command benches print (the deck benches print none).

| Bench | Corners | Start | End | CPU minutes a corner |
|---|---|---|---|---|
| loop | tt, ss, ff | 0 | 23, 21, 26 | 29.6, 26.5, 33.4 |
| model | tt, ss, ff | 0 | 11, 11, 11 | 15.7, 15.5, 15.6 |
| tuning | tt, ss | 0 | 27, 27 | 10.1, 11.9 |
| tuning | ff | 11 | 28 | 10.4 |
| tdc | tt, ss, ff, 10 samples at each | 11 | 30 | |
| divider | tt, ss, ff | 28 | 30 | 1.1 at tt |
| spur | tt, ss, ff | 29 | 41 to 42 | 12.1, 10.7, 12.0 |
| startup | tt, ss, ff | 29 | 31 | 2.0, 2.0, 2.0 |
| spread | 10 samples at tt | 30 | 33 | |
| dcc | 8 samples at tt, ss and ff | 32 | 35 | |
| logic | once | 34 | 38 | |
| flow | once | 35 | 42 | 8.4 |
| restart | tt, ss, ff | 35 | 37 | |
| faults | three (model, start-up and logic benches on patched copies) | 42 | 51 | |

## Reading

- The run is under the review's 80 minutes and the landing limit of 120, and still over the specification's aim of 30 minutes (open item ci_time).
- The flow bench took 8.4 CPU minutes, against about 57 with the nine candidates of the former half-cycle fine path.
- The 30 TDC samples run two at a time and end 30 minutes in. The spur and flow benches start after them, in the limits file's order of rows, and set the end of the rows at 42 minutes.
