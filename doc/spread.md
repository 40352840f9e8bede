# Phase spread

The four cores of the DCO share their drain and gate coils, and a short rppd wire joins the two legs of every corner at the drain and at the gate. In the wanted mode adjacent corners swing in antiphase. Core i has its p drain on corner i and its n drain on corner i+1, so the p-minus-n signals of cores 1 and 3 are inverted against those of cores 0 and 2 while all four cores run in phase. Mismatch of the pair devices, the MIMs and the banks, and the unequal tap loads (the divider on core 0, the buffer on core 2, dummies on cores 1 and 3), pull the cores apart in phase. The coupling holds them together, as in "A Compact and Low Phase Noise Square-Geometry Quad-Core Class-F VCO Using Parallel Inductor-Sharing Technique", Section III-B. The phase spread is the largest phase difference between any two cores once the inversion of cores 1 and 3 is taken out, and the specification's limit is 3 degrees.

## Bench

benches/spread.sp is a plain deck that signoff runs with the kit's mismatch models, one sample a run.

- The whole DCO (analog/dco.sp, with dco_core, dco_coarse, coil_pi and the bias block from 50 µA into iref) runs at coarse 36, fine 16, the lock code at tt. Every code pin is tied to a rail through 1 kΩ, as in the tuning bench.
- Core 0's tap drives the divider's first cell (mmd_cml23, dividing by 2 with mc low), whose output drives an sg13g2_inv_2 that stands for the chain's clock inputs. Core 2's tap drives outbuf with the pin inverter (sg13g2_inv_8) and 50 fF of pin wire. Cores 1 and 3 carry the dummy tap loads inside dco.
- The oscillator has a supply source of its own, and a zero-current AC probe sits on vbp.
- A 60 ps kick across both taps starts the in-phase mode. The transient runs 16 ns at 5 ps (50 steps a cycle) and is read over its last 3 ns. An AC run afterwards gives the bias pole.

Both configurations simulate dco_core from its extraction, which carries the core's own wiring, so the deck adds no wire estimate to the core. In signoff/dco_core.toml dco_core is the only listed cell, and the deck's .include lines bring in the other blocks.

## Measurement

The post script (benches/spread.py) first applies the settling checks of the tuning bench to core 0's tap. The window must start at least five bias time constants after the swing reached 90% of its final value, the swing must have settled to 2% before the window, and the frequency and the DCO current must not move between the window's two halves by more than 50 kHz and 0.3%. Any failed check, a missing file or a missing column stops the script with an error, so the run has no figure.

model/phase_spread.py then reads each core's differential signal:

- Rising and falling zero crossings in the window are found by linear interpolation.
- The period comes from a straight-line fit of core 0's rising crossings. A core whose own period differs by more than 0.2% is not locked to the others, and the reader raises.
- Each edge gives a phase against core 0's first rising crossing (a lead is positive). The circular mean of the rising edges and that of the falling edges are taken separately and then averaged, so an offset in one differential signal moves its two edges apart but not its phase. Edges that scatter by more than 20 degrees (circular standard deviation) raise.
- The nominal relation (0, 180, 0, 180 degrees) is subtracted, and the spread is the largest wrapped difference over the six pairs of cores.

The script measures the drains and the gates apart and prints the larger as phase_spread_deg. It also prints spread_drain_deg, spread_gate_deg, spread_freq_ghz, spread_swing_v (peak of core 0's differential tap signal) and spread_current_ma.

tests/test_phase_spread.py holds the reader to known answers. Sine and class-F-shaped signals with set offsets read back within 0.02 degrees (0.05 on an uneven time grid), and a 1.5 degree offset must read between 1.45 and 1.55. An inverted core reads 180 degrees, with the nominal inversion and without it. Unequal offsets in both orders give the worst pair, and a spread across the ±180 degree wrap reads correctly. Non-finite values, unequal lengths, time that goes back, a flat core, a core at another frequency, noise in place of a core, a window of under four cycles, a wrong count of nominal phases and missing, garbled or short files all raise.

## Results

Each row was run at tt with 10 fixed-seed samples. The two configurations now simulate the same circuit: dco_core extracted with capacitance only (the GDS of commit ebaf46b), every other block from its schematic. The two runs gave the same figures to the last printed digit.

- `signoff sim signoff/bomrell.toml spread --corner tt -j 1 --out build/spread/tt` (row phase_spread)
- `signoff sim signoff/dco_core.toml spread --corner tt -j 1 --out build/spread/core10` (row phase_spread_drawn)

| Sample | phase_spread_deg | Drains (deg) | Gates (deg) | Frequency (GHz) | Tap swing, differential peak (V) | DCO current (mA) |
|---|---|---|---|---|---|---|
| 1 | 0.039 | 0.039 | 0.033 | 4.00098 | 1.496 | 11.71 |
| 2 | 0.062 | 0.062 | 0.026 | 4.00101 | 1.475 | 11.52 |
| 3 | 0.051 | 0.045 | 0.051 | 4.00014 | 1.453 | 11.33 |
| 4 | 0.082 | 0.082 | 0.035 | 4.00034 | 1.442 | 11.21 |
| 5 | 0.066 | 0.066 | 0.026 | 4.00065 | 1.444 | 11.21 |
| 6 | 0.053 | 0.016 | 0.053 | 4.00010 | 1.408 | 10.86 |
| 7 | 0.048 | 0.039 | 0.048 | 4.00086 | 1.458 | 11.34 |
| 8 | 0.102 | 0.102 | 0.102 | 4.00077 | 1.436 | 11.11 |
| 9 | 0.060 | 0.050 | 0.060 | 4.00053 | 1.435 | 11.11 |
| 10 | 0.077 | 0.052 | 0.077 | 4.00035 | 1.444 | 11.22 |

The worst sample reads 0.102 degrees against the limit of 3 degrees, so both rows are met. The same deck without mismatch (`--samples 0`, build/spread/nominal) reads 0.056 degrees, so the unequal tap loads and the crossing reader together leave about a twentieth of a degree. In every sample the window started more than 10 ns after the swing reached 90% (at 2.25 ns), with bias time constants of 1.11 to 1.21 ns.

To check that the bench sees a real imbalance, we ran sample 1's deck from build/spread/core10 once more by hand with 30 fF added across core 1's drains, 5.6% of its fixed drain MIM (build/spread/check). The spread rose to 2.03 degrees (1.69 on the drains), with core 1 lagging by 1.05 degrees, core 3 leading by 0.97 degrees and the frequency at 3.986 GHz.

Before dco_core was drawn, the same 10 samples on its schematic (19.64 µm drain MIM, estimated wire loads, commit 0da9ac2) read 0.034 to 0.182 degrees, worst at sample 4. That run folder was replaced by the runs above.

A sample takes about 0.8 minutes of ngspice CPU on a quiet machine. Under the load of these runs (load average 11 to 15 on 8 cores) the 10 samples took 15.1 and 17.2 CPU minutes, each with one extraction of the core, so the row costs about 15 CPU minutes a run. The bench sets minutes = 6 for each sample.

## Limits

- The rows draw their samples at tt only. The deck holds the tt lock code, so a run at ss or ff (`--corner`) reads the DCO at coarse 36 and not at its own lock code.
- Devices are silent in transient, so noise does not enter the spread.
- The crossings are read by straight lines between 5 ps samples. On the test signals this leaves under 0.02 degrees.
