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

## Per DCO transient

| Run | Steps | Minutes (at 16 ms a step) |
|---|---|---|
| tuning run, 8 ns at 50 steps a cycle | 1620 (measured) | 0.4 (measured) |
| 12 ns at 50 steps a cycle | about 2420 | 0.65 |
| 12 ns at 200 steps a cycle | about 9620 | 2.6 |
| ten reference cycles (80 ns) at 50 steps a cycle | about 16000 | 4.3, more with the TDC and dividers |

## CI budget

The tuning rows were timed with `signoff sim -j 2 signoff/bomrell.toml tuning --corner tt,ss,ff` (schematic). Every other row is an estimate made from the 20 ms step of the first bank, so it reads about 20% high for the present deck.

| Bench | Runs a corner | CPU minutes a corner | Three corners |
|---|---|---|---|
| tuning | 20 or 21 DCO runs of 8 ns | 9.6 tt, 8.9 ss, 9.4 ff (timed, wall) | 28 |
| model | DCO gain (3 runs), impulse sensitivity (30 ns at 200 steps a cycle), .noise, TDC and divider decks | about 15 | 45 |
| loop | DCO and divider fit (8 runs), settling run of 150 cycles with the transistor TDC, beside a probe and ten transistor reference cycles (two threads) | about 75 CPU, 43 wall (timed) | 225 |
| startup | one 15 ns DCO run | 1 | 3 |
| spread | 10 mismatch samples of 12 ns | 10 (tt only) | 10 |
| spur | 100 ns at 50 steps a cycle | 7 | 21 |
| tdc | 161 comparisons at trtol 1 | 12 tt, 8 ss, 14 ff (timed) | 34 |
| tdc, mismatch | 10 samples at tt | 120 | 120 |
| divider, restart, outbuf, dcc | no DCO on transistors | about 5 | 15 |
| four faults | short rows again at every corner | | about 20 |
| total | | | about 540 |

Spread over the 8 cores, about 540 CPU minutes take a little over an hour of wall time, and the loop at one corner (43 minutes of wall time) sets the floor. This fits CI's 120 minutes but misses the 30-minute aim. The settling run with the transistor TDC and the TDC's own mismatch samples are the ones to shorten, for example with a TDC deck that steps the latches more coarsely where no decision is made.

Note that `signoff sim` empties its output folder on every call, so the three corners of the tuning bench must run in one call (as above) for benches/plot_tuning.py to find them together.

## Loop bench, timed

`signoff sim -j 3 signoff/bomrell.toml loop --corner tt,ss,ff` (schematic) took 43 minutes of wall time for the three corners side by side. The fit took 8 to 12 minutes a corner. The settling run costs about 14 s of CPU a reference cycle, because each clock edge runs the TDC's 337 devices at steps of about 4 ps, so its 150 cycles took about 30 minutes. The probe and the ten transistor cycles ran beside it in a second thread and took about 20 minutes. The loop bench is the longest job of a CI run, so the whole run takes about an hour of wall time, over the 30-minute aim and inside the 120-minute limit.
