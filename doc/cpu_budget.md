# CPU budget

ngspice's time per step on the whole DCO deck sets the CPU time of every transistor bench, so we timed it first and sized the benches from it.

## Measured

One transient of the whole DCO (analog/dco.sp with the bias block, 50 µA into iref, codes through 1 kΩ, core 0's tap into cml_div2 and core 2's into outbuf, coarse 30, fine 16), 12 ns from the operating point, trap method, one thread, at the ss corner (schematic). Both runs were made with benches/dco_sim.py while other jobs shared the 8 cores (load average 5 to 6), so the times may read high by a few tens of percent. Step counts and times are ngspice's own `rusage all` figures.

| Steps a cycle | Time points | Newton iterations | Transient time (s) | Time a step (ms) | Frequency (GHz) |
|---|---|---|---|---|---|
| 50 | 2420 | 8174 | 52.0 | 21.5 | 3.8614 |
| 200 | 9620 | 28842 | 184.2 | 19.1 | 3.8658 |

The step costs about 20 ms, ten to twenty times the 1 to 2 ms that the plan assumed, because the deck holds about 700 PSP devices (the banks' switches and drivers and the two tap consumers). No step was rejected. At 50 steps a cycle the trap method reads the frequency 0.12% (4.5 MHz) low against 200 steps a cycle. The offset is the same for neighbouring codes, so the steps the tuning bench reports are not affected, but its band edges read about 4.5 MHz low.

## Per DCO transient

| Run | Steps | Minutes (at 20 ms a step) |
|---|---|---|
| tuning run, 8 ns at 50 steps a cycle | about 1700 | 0.6 |
| 12 ns at 50 steps a cycle | 2420 (measured) | 0.9 (measured) |
| 12 ns at 200 steps a cycle | 9620 (measured) | 3.1 (measured) |
| ten reference cycles (80 ns) at 50 steps a cycle | about 16000 | 5.5, more with the TDC and dividers |

## CI budget

Every row below is an estimate made from the 20 ms step, except the tuning bench's tt line, which was timed.

| Bench | Runs a corner | CPU minutes a corner | Three corners |
|---|---|---|---|
| tuning | 22 DCO runs of 8 ns | about 15 (tt timed, see doc/dco.md) | 45 |
| model | DCO gain (3 runs), impulse sensitivity (30 ns at 200 steps a cycle), .noise, TDC and divider decks | about 15 | 45 |
| loop | DCO and divider again, behavioural settling run, ten transistor reference cycles | about 25 | 75 |
| startup | one 15 ns DCO run | 1 | 3 |
| spread | 10 mismatch samples of 12 ns | 10 (tt only) | 10 |
| spur | 100 ns at 50 steps a cycle | 7 | 21 |
| tdc, divider, dcc | no DCO on transistors | about 5 | 15 |
| four faults | short rows again at every corner | | about 20 |
| total | | | about 235 |

Spread over the 8 cores, 235 CPU minutes take about 30 minutes of wall time if the longest job (the loop at one corner, about 25 minutes) starts first. This fits CI's 120 minutes with room and sits at the 30-minute aim, not under it. The loop and spur benches are the ones to shorten if the aim must be met, for example with fewer bank devices in the loop's DCO or a spur run at fewer steps a cycle.
