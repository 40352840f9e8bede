# CPU budget

ngspice's time per step on the DCO deck sets the CPU time of every transistor bench. The drawn core's C-extracted netlist (about 1,500 capacitors, and the cross-coupled pairs simulated finger by finger) costs about 1.5 times the schematic's a step (a 4 ns DCO deck at tt, 15.3 s against 10.1 s). KLU runs the same deck in about 0.75 to 0.85 of the default solver's time, and the loop benches' whole-loop decks are on it as well.

## Last CI run

The clean-clone `.ci/run` of commit e11d751 (empty HOME, 8 cores) ended with exit 0 after 53.6 minutes (3213 s). signoff/dco_core.toml ended with SIGNOFF PASS and signoff/bomrell.toml with SIGNOFF OPEN, whose only failed rows are the fractional and second-rate rows in signoff/pending. The rows of signoff/bomrell.toml took 43.2 minutes (spec, 2591 s) and its three faults 8.3 more (498 s).

Start and End are minutes from the start of `.ci/run`, read from the oldest and newest file that each bench left in its run folder (the rows start at about minute 2). CPU minutes are those that the command benches print (the deck benches print none).

| Bench | Corners | Start | End | CPU minutes a corner |
|---|---|---|---|---|
| loop | tt, ss, ff | 2.1 | 28.3, 25.5, 31.8 | 31.8, 27.9, 35.6 |
| model | tt, ss, ff | 2.1 | 13.5 | 15.9, 15.9, 16.2 |
| tuning | tt, ss, ff | 2.1 | 27.7 (tt) | 9.4, 9.2, 9.7 |
| tdc | tt, ss, ff, and 10 samples at each | | 30.8 | |
| dtc | tt, ss, ff | 29.7 | 35.2 | 4.4, 4.5, 4.3 |
| divider | tt, ss, ff | 30.8 | 31.9 | 0.8, 0.8, 0.9 |
| spur | tt, ss, ff | 30.8 | 42.9 | 10.4, 9.6, 10.7 |
| startup | tt, ss, ff | 32.7 | 33.5 | 1.6, 1.6, 1.7 |
| spread | 10 samples at tt | | 35.8 | |
| dcc | 8 samples at tt, ss and ff | | 38.5 | |
| logic | once | 37.9 | 40.8 | |
| flow | once | 37.9 | 45.3 | 10.9 |
| restart | tt, ss, ff | 38.2 | 40.6 | |
| faults | three (model, start-up and logic benches on patched copies) | 45.3 | 53.6 | |

## Reading

- The run is under the review's 80 minutes and the landing limit of 120, and still over the specification's aim of 30 minutes (open item ci_time). It is 11.2 minutes longer than the run of commit ec937d4 (42.4 minutes).
- Most of the growth is in the loop bench, whose three corners now take 23 to 30 minutes of wall time against 17 to 21. Each corner runs a short probe of the ten transistor cycles before them, to choose their phase step, and the probe's ngspice process runs beside the settling run and the TDC thresholds while every bench's first corners share the cores.
- The model bench's peaking over nine probe amplitudes at 104 fractions raised it from about 12 to 16 CPU minutes a corner, and the new dtc bench adds 13 CPU minutes over its three corners.
- The spur and flow benches still start after the TDC samples, so the rows end at about minute 45.
- The fractional loop's runs and the second rate's duty runs are not in this run. The plan's estimate puts them at 34 to 42 loop minutes a corner, so the loop bench's probe and the TDC samples' order are where the next cuts must come from.
