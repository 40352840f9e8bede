# CPU budget

ngspice's time per step on the DCO deck sets the CPU time of every transistor bench. On the schematic core it was about 16 ms a step at 50 steps a cycle. The drawn core's C-extracted netlist (about 1,500 capacitors, and the cross-coupled pairs simulated finger by finger) about doubles it, so every bench that holds the DCO now costs about twice what it did.

## Last CI run

The clean-clone `.ci/run` of commit 767040d (empty HOME, 8 cores) took 3 minutes for the unit and RTL tests and the drawing, then started both signoff configurations at 19:05. signoff/dco_core.toml ended with SIGNOFF PASS in about 15 minutes. The run of signoff/bomrell.toml was stopped 57 minutes into the rows, after the model bench at ss had stopped on its phase-noise drift check (doc/failures/model.md), so its verdict was already lost and the rest could not end inside the session. Times are minutes from the start of the rows, read from the run folders, and the CPU minutes are those that the command benches print.

| Bench | Corner | Start | End | CPU minutes |
|---|---|---|---|---|
| loop | tt, ss, ff | 0 | 40, 38, 50 | 69.4, 67.9, 84.3 |
| model | tt, ss, ff | 0 | 54, 54 (stopped), 55 | 36.6, not printed, 44.4 |
| tuning | tt, ss | 0 | not ended at 57 | |
| tuning | ff | 38 | not ended at 57 | |
| tdc | tt, ss, ff | 40, 44, 49 | 44, 49, 53 | |
| tdc, 10 samples at tt | | 50 to 56 | sample 1 at 55, the others not ended | |

The benches that had not started by then were measured alone with `signoff sim` at each corner on a loaded machine (load 10 to 15), on the drawn core: tuning 28.3, 28.2 and 31.5 CPU minutes, spur 31.0, 27.6 and 29.4, startup 5.5, 5.1 and 5.4, spread 15 to 17 for its ten samples, and the logic bench 11.4. The fault that reruns the model bench (fine_bus_stuck) took 42 CPU minutes at tt alone.

## Reading

- The rows need about 620 CPU minutes and the faults about 150, which is about 96 minutes of 8 busy cores before any wait. The run is therefore over the 80 minutes that the review allows and near the landing limit of 120. The specification's aim of 30 minutes is far out of reach (open row ci_time).
- The loop benches run their settling run and ten cycles at normal priority and everything else at nice 10, so their chain ended by 50 minutes. The runs at nice 10 starved meanwhile: the TDC thresholds inside the loop and model benches took 36 to 38 minutes of wall time for about 4 of CPU, and the tuning bench had made only two of its runs a corner by 37 minutes.
- Two cuts followed this run. The usual lock codes now match the extracted core (36, 52 and 17), which saves the loop and model fits a second round of four DCO runs at ss and ff, about 10 CPU minutes each. The tuning bench now runs its independent DCO runs four at a time, which shortens its chain from 21 runs to five rounds without changing a run.
