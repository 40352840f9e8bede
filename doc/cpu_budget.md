# CPU budget

ngspice's time per step on the DCO deck sets the CPU time of every transistor bench. The drawn core's C-extracted netlist (about 1,500 capacitors, and the cross-coupled pairs simulated finger by finger) costs about 1.5 times the schematic's a step (a 4 ns DCO deck at tt, 15.3 s against 10.1 s). KLU runs the same deck in about 0.75 to 0.85 of the default solver's time, and the loop benches' whole-loop decks are on it as well.

## Last CI run

The clean-clone `.ci/run` of commit b3b1f07 (empty HOME, 8 cores) ended with exit 0 after 47.5 minutes (2850 s). signoff/dco_core.toml ended with SIGNOFF PASS, and signoff/bomrell.toml with SIGNOFF OPEN, with tdc_step_mismatch at ss the only failing row. Its rows took 38.7 minutes (spec, 2322 s) and its three faults 7.8 more (466 s). Start and end are minutes from the start of the rows, read from that run's folders' file times. CPU minutes are those that the command benches print (the deck benches print none). One TDC run of a later design (a single ngspice process) ran beside it from about its 20th minute to its end.

| Bench | Corners | Start | End | CPU minutes a corner |
|---|---|---|---|---|
| loop | tt, ss, ff | 0 | 21, 20, 24 | 25.7, 22.7, 28.2 |
| model | tt, ss, ff | 0 | 11, 11, 11 | 13.9, 13.8, 13.9 |
| tuning | tt, ss | 0 | 28, 27 | 8.5, 8.2 |
| tuning | ff | 11 | 31 | 8.5 |
| tdc | tt, ss, ff, and 10 samples at each | 11 | 28 | |
| divider | tt, ss, ff | 27 | 28 | 0.8, 0.8, 0.9 |
| spur | tt, ss, ff | 27 | 37 to 38 | 9.5, 8.6, 9.5 |
| startup | tt, ss, ff | 28 | 29 | 1.4, 1.4, 1.5 |
| spread | 10 samples at tt | 28 | 30 | |
| dcc | 8 samples at tt, ss and ff | 30 | 33 | |
| logic | once | 33 | 36 | |
| flow | once | 33 | 39 | 7.7 |
| restart | tt, ss, ff | 33 | 36 | |
| faults | three (model, start-up and logic benches on patched copies) | 39 | 47 | |

## Reading

- The run is under the review's 80 minutes and the landing limit of 120, and still over the specification's aim of 30 minutes (open item ci_time).
- The tuning bench's runs take 8.2 to 8.5 CPU minutes a corner, against 10 to 12 before, with the same decks on the coarse bank with its wire loads.
- The 30 TDC samples run two at a time and end 28 minutes in. The spur and flow benches start after them, in the limits file's order of rows, and set the end of the rows at 39 minutes.
