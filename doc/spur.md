# Reference spur

The spur bench runs the whole analog top on transistors with one fine unit toggling at the reference rate, and reads the sidebands of the DCO's phase at 10 to 200 MHz offset. The row is spur (spur.ref_spur_dbc, at most -42 dBc at tt, ss and ff).

## Bench

benches/spur.py is a command bench. It builds its deck from the loop bench's transistor_loop() in benches/loop_decks.py, so the circuit around the IP is the one of the ten transistor cycles:
- the bias block from 50 µA, the DCO, the divider chain into the TDC, and the output buffer into an inv_8 with 50 fF at the serializer clock pin,
- every code line driven by an sg13g2_buf_1 as the logic drives it, with 20 fF of wire on each line,
- ref_clk through an inv_2 and an inv_4 from a source with 30 ps edges, the logic's inverters on ref_clk and div_clk, 3 fF of wire on each, and the capture loads on the TDC outputs,
- the divider reset released at 1 ns through its kit buffer, so the divider runs free from then on.

The inputs of the held code drivers are tied to the bench's rails. Fine units 0 to 15 are on. Unit 16 sits in core 0, and its driver's input is the logic's copy of the reference (a buf_1 on ref_logic), so the line rises and falls once in every 8 ns period. The fine code therefore steps between 16 and 17 at 125 MHz, with real edges, while the coarse code stays at the lock code.

The lock code is found with the DCO decks of benches/dco_sim.py (16 ns, tap loads only, fine 16). The search runs the corner's usual code (36, 52 and 17 at tt, ss and ff) and the next code side by side, takes the coarse step from them, and moves by that step until it stays put. The long run does not wait for the search. It starts at once at the usual code, and it is run again at the searched code only when the two differ, after the first run has ended. The bench first ran at the usual code alone, and at tt it stopped on its frequency check at 3.927 GHz, on the drawn core before its fixed drain MIM was shrunk for the extracted wiring.

The transient runs 118.5 ns at 50 steps of a 4.0 GHz cycle (trap, one thread). The read window is 14 to 118 ns, 13 reference periods. After the run an AC analysis of vbp gives the bias pole. The bench stops with an error when:
- the window starts less than five bias time constants after the tap swing reached 90% of its final value, or the swing still moves by more than 2% inside the window,
- the toggling line does not change 26 times inside the window, or does not reach 10% and 90% of vdd,
- the DCO in the window is further from 4.0 GHz than one coarse step,
- the worst spur moves by more than 0.5 dB when the reader's trend is made cubic.

## Reader

model/spur_reader.py works on the times of the rising zero crossings. We chose it over an FFT of the tap voltage for two reasons. The serializer uses only the edges of a clock that the output buffer has already limited, so the phase is what matters and the amplitude modulation is not wanted in the figure. The second reason is precision. One fine step moves the phase by only about 3 mrad (0.14 ps), and an edge time read from the cubic through four samples resolves that far better than a spectrum of a voltage sampled at ngspice's uneven steps, which would need resampling and a window that keeps the 4 GHz carrier out of a 125 MHz offset.

The crossings come from dco_sim.rising_crossings(). The reader then takes these steps:
1. The edges are checked. They must be finite and increasing, and every period must lie within 10% of the mean, which catches a lost or doubled edge.
2. The excess phase of each edge is its distance from the straight-line fit of the edge times, as a fraction of 2π of the mean period (an early edge is a positive phase).
3. A quadratic of time is removed from the phase inside the window, which takes out the mean frequency and a steady drift.
4. The phase is weighted by a Hann window and transformed at steps of a quarter of the window's rate (2.4 MHz for 104 ns) up to 200 MHz.
5. Each amplitude is a peak phase β, and the spur is 20 log10(β/2) dBc, the level of each sideband for small modulation. The figure is the largest level from 10 to 200 MHz.

The bench reads tap 2 (t2p against t2n, the buffer's input) and the serializer clock pin, and ref_spur_dbc is the worse of the two.

On test signals the reader gives the level of a tone within 0.7 dB from twice the window's rate up (19.2 MHz for this window), also between the steps. Below that the quadratic takes up part of a tone, which can read up to 10 dB low between 10 and 19 MHz. Every source of a tone in this bench lies at 125 MHz offset (the toggling line, the reference edges in the TDC, and div_clk at a 32nd of the DCO), so we judged this acceptable. A window that resolves 10 MHz to 0.7 dB would need 200 ns and about twice the CPU time.

tests/test_spur.py checks the reader with phase-modulated edge trains:

| Case | Expected |
|---|---|
| a 125 MHz tone of β = 4 mrad | -54.0 dBc within 0.5 dB, at 125 MHz |
| the same at 2 and 4 mrad | 6.0 dB apart within 0.1 dB |
| tones at 19.2, 30, 62.5, 131.3 and 200 MHz, four phases each | their level within 0.7 dB (0.15 dB at 131.3 MHz) |
| 62.5 and 125 MHz at 1 and 5 mrad, then the levels swapped | the stronger one is picked in both orders |
| 8 mrad at 250 MHz beside 1 mrad at 125 MHz | the 250 MHz tone is left out |
| a linear frequency ramp of 40 kHz over the window | drift of 40 kHz within 2%, the tone still read |
| one edge 1 ps early | a phase lead of 25 mrad |
| a lost edge, a NaN, reversed or too few edges, edges that stop inside the window, a window under 100 ns, a negative amplitude | the reader raises |

## Results

Each corner was run on its own with `signoff sim signoff/bomrell.toml spur --corner C --out build/spur/C`. The dco_core cell is the drawn core with its extracted capacitance, and every other cell is schematic. CPU minutes are those that the bench printed, the lock search's DCO runs included, on a machine with a load of about 13 on its 8 cores.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock code (coarse) | 36 | 52 | 17 |
| DCO in the window (GHz) | 4.0006 | 4.0054 | 3.9993 |
| drift over the window (kHz) | -175 | -267 | -95 |
| tap 2, worst spur (dBc) | -56.94 | -54.45 | -56.66 |
| serializer clock pin, worst spur (dBc) | -56.99 | -54.43 | -56.70 |
| offset of the worst spur (MHz) | 125 | 125 | 125 |
| ref_spur_dbc (at most -42) | -56.94 | -54.43 | -56.66 |
| change with a cubic trend (dB) | -0.001 | -0.001 | -0.001 |
| bias pole (ns) | 1.18 | 1.34 | 1.07 |
| swing within 2% from (ns) | 3.00 | 3.24 | 3.00 |
| CPU minutes | 31.0 | 27.6 | 29.4 |

The worst spur sits at 125 MHz at every corner, on both signals, and the row is met with about 12 dB to spare. A toggling unit moves the DCO by one fine step for half of each period, so the phase is a triangle, and its fundamental is 8/π² of the triangle's peak of π·Δf·T/4. With the schematic's fine step at tt (0.673 MHz, tuning bench) that gives 3.4 mrad, or -55.3 dBc. A standalone development run at tt on the schematic core with its wire-load estimates, before the core was drawn, read -55.35 dBc, so the reading is the toggling unit's own modulation, and the TDC, the divider and the reference edges add little to it. We did not run the bench with the unit held, which would give the floor directly.

The DCO drifts by 95 to 270 kHz over the window, downwards, as the bank nodes recover from the start-up. This is the recovery described in the DCO failure notes (coarse bank nodes still moving 40 ns after start-up at ff). The quadratic trend takes it out, and the cubic trend moves the figure by 0.001 dB. Below 19 MHz the drift's remainder reads about -70 dBc with the quadratic and -82 dBc with the cubic (development run at tt).

## Alternate pattern

The row's pattern toggles one fine unit at 125 MHz. The modulator's worst real pattern holds N units on one reference cycle and N + 1 on the next, which is a toggle at 62.5 MHz. `make spur-alternate SPUR_RUN=build/signoff-spur/spec/spur/tt` runs that pattern (benches/spur.py --alternate, a read window of 14 reference periods) on the header and netlist of `signoff sim signoff/bomrell.toml spur --corner tt --out build/signoff-spur`, which ran first on the same commit (7184475; extracted core, every other block schematic). The pattern comes from a flop of the stock library clocked by the bench's reference, so unit 16 changes on alternate reference edges.

| Figure at tt | reference pattern (row spur) | alternate pattern |
|---|---|---|
| lock code (coarse) | 36 | 36 |
| DCO in the window (GHz) | 3.99626 | 3.99626 |
| tap 2, worst spur (dBc) | -55.49 at 125 MHz | -49.52 at 62.5 MHz |
| serializer clock pin, worst spur (dBc) | -55.49 at 125 MHz | -49.50 at 62.5 MHz |
| pin at 125 MHz (dBc) | | -86.36 |
| CPU minutes | 10.9 | 10.7 |

The alternate pattern's tone is 6.0 dB above the row's, which is what the triangle of the phase gives: at half the rate the phase ramps twice as long, so the peak and the fundamental double. It stays 7.5 dB under the limit of -42 dBc. The row itself is judged on the specification's pattern; this run is a design figure and gates nothing.

## Cost

The spur run is the whole top for 118.5 ns, 23,906 time points, and it took 1547 s (tt), 1368 s (ss) and 1502 s (ff) of ngspice's transient time, 57 to 65 ms a point. The two lock-search runs add about 3 minutes. The bench therefore takes 27.6 to 31.0 CPU minutes a corner, about three times the 10 minutes that it was sized for. Against the DCO deck's 16 ms a step, the TDC, the divider chain, the output buffer and 38 code drivers nearly triple the device count, and the extracted core added about a third to the time against the schematic core (1151 s in the development run). A window of 8 periods would save about 7 minutes a corner but would read the band accurately only from 31 MHz.

The long run no longer waits for the lock search. At tt (`BOMRELL_THREADS=2 signoff sim signoff/bomrell.toml spur --corner tt --out build/ci/spur_tt`, commit 62598bd's bench, extracted core) the search's two DCO runs ended 2.4 minutes in, beside the long run, and the bench ended with it after 26.3 minutes, with 26.2 CPU minutes on a machine with a load of about 7. It read -55.52 dBc at tap 2, as the CI run of commit 94afbfd did, and -55.51 dBc at the pin against -55.56. The tree of this run already held the duty-cycle corrector between the output buffer and the pin, which the CI run did not.
