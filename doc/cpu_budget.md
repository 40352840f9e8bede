# CPU budget

ngspice's time per step on the DCO deck sets the CPU time of every transistor bench. The drawn core's C-extracted netlist (about 1,500 capacitors, and the cross-coupled pairs simulated finger by finger) costs about 1.5 times the schematic's a step (a 4 ns DCO deck at tt, 15.3 s against 10.1 s). KLU runs the same deck in about 0.75 to 0.85 of the default solver's time, and the loop benches' whole-loop decks are on it as well.

## Last CI run

The clean-clone `.ci/run` of commit ec937d4 (empty HOME, 8 cores) ended with exit 0 after 42.4 minutes (2545 s). signoff/dco_core.toml and signoff/bomrell.toml both ended with SIGNOFF PASS. The rows of signoff/bomrell.toml took 33.8 minutes (spec, 2028 s) and its three faults 7.6 more (456 s). One spur run of the alternate pattern (a single ngspice process) ran beside the rows' first 9 minutes.

The Start column is the minute into the rows at which the bench's last corner folder was made, read from the folders' times (to the minute) before the run folder was reused; the End column is Start plus the bench's own logged wall time where it prints one. CPU minutes are those that the command benches print (the deck benches print none).

| Bench | Corners | Start (last corner) | Wall minutes a corner | CPU minutes a corner |
|---|---|---|---|---|
| loop | tt, ss, ff | 0 | 18.1, 16.6, 20.9 | 24.1, 21.3, 27.2 |
| model | tt, ss, ff | 0 | 8.7, 8.6, 8.7 | 11.7, 11.7, 12.0 |
| tuning | tt, ss, ff | 9 | | 8.4, 8.2, 8.7 |
| tdc | tt, ss, ff, and 10 samples at each | 23 | | |
| divider | tt, ss, ff | 24 | | 0.8, 0.8, 0.9 |
| spur | tt, ss, ff | 24 | about 9.5 (ngspice 531 to 550 s) | 9.7, 8.7, 9.7 |
| startup | tt, ss, ff | 24 | | 1.5, 1.5, 1.5 |
| spread | 10 samples at tt | 26 | | |
| dcc | 8 samples at tt, ss and ff | 28 | | |
| logic | once | 28 | | |
| flow | once | 29 | | 7.7 |
| restart | tt, ss, ff | 29 | | |
| faults | three (model, start-up and logic benches on patched copies) | 34 | 7.6 in all | |

## Reading

- The run is under the review's 80 minutes and the landing limit of 120, and still over the specification's aim of 30 minutes (open item ci_time). It is 5.1 minutes shorter than the run of commit b3b1f07, mostly in the TDC: its 33 runs end about 23 minutes into the rows, against 28. Their run times were not compared one by one, so the cause is not known.
- The loop bench's three corners take 17 to 21 minutes of wall time each and start at once, and the spur and flow benches start after the TDC samples and set the end of the rows at 34 minutes.
