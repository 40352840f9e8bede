# CPU budget

ngspice's time per step on the DCO deck sets the CPU time of every transistor bench. The drawn core's C-extracted netlist (about 1,500 capacitors, and the cross-coupled pairs simulated finger by finger) costs about 1.5 times the schematic's a step (a 4 ns DCO deck at tt, 15.3 s against 10.1 s). KLU runs the same deck in about 0.75 to 0.85 of the default solver's time, and the loop benches' whole-loop decks are on it as well. The phase-noise bench's kicks start at 16 ns instead of 30 now that the coarse bank settles.

## Last CI run

The clean-clone `.ci/run` of commit d0893b7 (empty HOME, 8 cores) ended with exit 0 after 45.9 minutes (2751 s). signoff/dco_core.toml ended with SIGNOFF PASS, and signoff/bomrell.toml with SIGNOFF OPEN: its rows took about 36 minutes (spec, 2186 s) and its three faults 8.5 more (510 s). Start and end are minutes from the start of the rows, read from the run folders' times. CPU minutes are those that the command benches print (the deck benches print none).

| Bench | Corners | Start | End | CPU minutes a corner |
|---|---|---|---|---|
| loop | tt, ss, ff | 0 | 19, 17, 22 | 26.1, 22.6, 28.9 |
| model | tt, ss, ff | 0 | 9, 9, 9 | 12.7, 12.6, 12.7 |
| tuning | tt, ss | 0 | 25, 25 | 8.8, 10.5 |
| tuning | ff | 9 | 26 | 9.5 |
| tdc | tt, ss, ff, 10 samples at tt | 9 | 19 | |
| divider | tt, ss, ff | 19 | 20 | 0.9, 0.8, 0.9 |
| spur | tt, ss, ff | 19 to 20 | 29 to 30 | 10.2, 9.4, 10.8 |
| startup | tt, ss, ff | 20 to 21 | 21 to 22 | 1.6, 1.6, 1.6 |
| spread | 10 samples at tt | 22 | 25 | |
| dcc | 8 samples at tt, ss and ff | 25 | 28 | |
| flow | once | 27 | 36 | 13.5 |
| logic | once | 27 | 30 | |
| restart | tt, ss, ff | 28 | 30 | |
| faults | three (model, start-up and logic benches on patched copies) | 36 | 45 | |

## Reading

- The run is under the review's 80 minutes and the landing limit of 120, and still over the specification's aim of 30 minutes (open item ci_time).
- The flow bench took 13.5 CPU minutes against 43.2 before, because the buf_4 clock tree and the lighter Metal2 global route leave about 1,100 violations to the detailed router's first iteration instead of 1,500 (Logic flow failures, Detailed routing time).
- The flow and logic benches start last, in the limits file's order of rows, and end at 36 and 30 minutes. The faults then add 8.5 minutes.
- The restart bench now runs 21 ns a phase instead of 13, because its chain settles before the reset (Divider design failures).
