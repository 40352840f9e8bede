# TDC

The TDC compares the rising edge of div_clk with that of ref_clk once every reference cycle. It is a vernier of two inverter lines, a slow start line fed by ref_clk and a fast stop line fed by div_clk, with eight sense-amplifier flops. Flop i takes its data from start tap i+3 and its clock from stop tap i+2, so it reads 1 when the start edge reaches its tap ahead of the stop edge. Each start stage is slower than its stop stage by the step D, so threshold i sits about (i-3)D from the lock point, and threshold 3 sits at e = 0.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| start | in | ref_clk, from the ref_clk input buffer |
| stop | in | div_clk, from the TSPC /8 output |
| q0 to q7 | out | q_i = 1 when e > theta_i, CMOS levels |

Here e = t(stop rising) - t(start rising). The count n of ones gives the code 2n-7. Each q is held until the next stop edge and is read by the logic 4 ns after the reference edge. Each input sees one inverter of 0.5/1 um, about 2.5 fF of gate (estimate). Each output is rated for one flop D input and 5 fF of wire.

## Design

Both lines are chains of two-inverter stages, and every stage is skewed for the rising tap edge. The first inverter pulls the mid node down through a wide NMOS and the second pulls the tap up through a wide PMOS of 0.2 um length. The narrow devices only return the line between comparisons, so a falling edge takes about 250 ps a stage at tt and has crossed the start line about 3.2 ns after the falling edge of ref_clk (tt, one run of the power deck below).

The step is the delay difference of a start stage (5 um NMOS) and a stop stage (5.65 um NMOS), with the same device ratios and the same loads on both lines. Every line node drives exactly one buffer input of 4/0.15 um NMOS and 4/0.2 um PMOS (a data buffer, the first clock-buffer stage, or a dummy) and carries a wire-load estimate of 1.5 fF. A wire estimate that is off moves both lines alike, so the step follows the width ratio rather than a few femtofarads of difference.

Each flop sees its data through two buffers, dp from the start mid node and dn from the start tap, and its clock through two inverters from the stop tap. The buffers also keep the latch kickback off the lines. The flop is a StrongARM latch with all five inner nodes (on, op, x, y and the tail) precharged while the clock is low, followed by two equal inverters and a NOR hold latch.

Threshold 3 is placed on the lock point by three leading start stages against two stop stages, and by a gate load of 2 um on the first stop node. The flop still reads 1 when its data arrives about 34 ps after its clock (tt), and this aperture is part of the offset.

| Device | W/L (um) | Reason |
|---|---|---|
| start stage | 5/0.13 n, 2.5/0.2 p, then 2.5/0.13 n, 10/0.2 p | slow line, the width sets the step |
| stop stage | 5.65/0.13 n, 2.825/0.2 p, then 2.825/0.13 n, 11.3/0.2 p | fast line, 1.13 times the start widths: a nominal step of 7.4 ps at ss, so that the flops' offsets under mismatch stay under 12 ps |
| input inverters | 0.5/0.13, 1/0.13, then 1/0.13, 2/0.13 | light load on ref_clk and div_clk |
| stop trim | 2/0.13 gate | puts threshold 3 within 3 ps of the lock point at tt, ss and ff |
| data buffers, first clock stage, dummies | 4/0.15 n, 4/0.2 p | one equal load on every line node, and little mismatch |
| second clock stage | 4/0.13 n, 12/0.2 p | fast clock edge at the latch |
| latch tail | 4/0.13 | twice the input pair, for a fast decision |
| input pair | 2/0.13 | |
| cross-coupled pair | 1.5/0.13 n, 1/0.13 p | |
| precharge | 0.3/0.13 | five nodes, the tail included |
| hold latch | 0.5/0.13 n, 2/0.13 p (NOR) | |

Every PMOS that drives a rising edge is 0.2 um long. At 0.13 um one sigma of gate length (2 nm) on a line PMOS moved the next thresholds by 1.1 to 1.4 ps, against under 0.1 ps for an NMOS.

| Wire-load estimate | fF |
|---|---|
| every line node (mid and tap, both lines) | 1.5 |
| sb0, fb0 (input inverter outputs) | 1 |
| cm, dp, dn (buffer outputs) | 1 |
| ck (clock to the tail and the precharge gates) | 2 |
| on, op | 0.5 |
| q inside the block, and outside it in the testbench | 1, 5 |

## Thresholds

The tdc testbench (benches/tdc.sp) drives stop through sg13g2_inv_2 from a pulse source with 30 ps edges. The start line is driven as in the analog top: the source drives an sg13g2_inv_2 and an sg13g2_inv_4, whose output (ref, with the logic's two sg13g2_inv_1 and 3 fF of wire on it) feeds the DTC at code 0 on its own bias block. The DTC's delay depends on the edge at its input, and behind a single inv_2 it was 1.1 ps slower than in the top, which moved the loop's lock point off the thresholds measured here (DTC design failures). It loads each q with an sg13g2_inv_1 input and 5 fF of wire. The phase error e is taken at the DTC's input, so every threshold carries the DTC's delay, which the power run measures and prints as dtc_delay_ps. Every comparison is a transient of its own that starts from the operating point and has one rising edge on each pin. The outputs are read 4 ns after the start edge. This is where the logic captures them, on the falling edge of ref_clk, so both pins are held high until the end of the run, as in the chip.

The search runs in two parts:

- A coarse pass starts at e equal to the DTC's delay and steps by 8 ps, first down until all eight outputs read 0, then up until all read 1. It stays inside -48 to +64 ps of that delay, so a threshold outside that range is never crossed.
- Each later comparison halves the widest bracket that is still open, and all eight outputs of every comparison narrow the brackets they fall in. The search ends when every bracket is 0.5 ps or less (at most 60 comparisons).

A threshold is the middle of its bracket plus the pin offset measured on every run, so it is known to within ±0.25 ps. It is printed as failed if it is not crossed, if its bracket stays wider than 0.5 ps, or if a reading disagrees with it by more than 1 ps or more than once. The step is failed if any threshold is, and also if any two adjacent thresholds are out of order or equal. The step row has more than 2 ps of margin, but we keep the 0.5 ps bracket because slow_ps and the 1 ps disagreement check are sized against it, and a coarser search puts fewer comparisons near each threshold.

The testbench also reads every output 500 ps before the capture instant. Near a threshold the sense amplifier can take over 1 ns to resolve (see below), and slow_ps gives the widest distance from its threshold at which an output still moved in that window.

Each transient gets an operating-point guess (.nodeset) on both lines, the sense-amplifier nodes and the hold latches, with every q at 1. Without it the first Newton pass failed on every comparison and gmin stepping took about 280 iterations. The guess names inner nodes of the schematic, and ngspice ignores a guess on a node that does not exist, so a netlist with other node names runs slower, and its hold latches start wherever gmin stepping leaves them.

signoff runs the testbench at every corner and mismatch sample, and the loop and model benches run the same deck for their TDC thresholds (benches/loop.py).

Thresholds at each corner before the DTC was placed on the start line, with e at the start pin, from the nominal run of one `signoff sim signoff/bomrell.toml tdc --corner C --out DIR` a corner (commit 3564b0d, schematic with wire-load estimates; the same command ran the ten samples of the Mismatch section). The thresholds with the DTC are in the DTC note (In the loop).

| Figure | tt | ss | ff |
|---|---|---|---|
| t0_ps | -13.76 | -22.59 | -9.25 |
| t1_ps | -8.26 | -15.22 | -5.25 |
| t2_ps | -3.26 | -8.22 | -1.37 |
| t3_ps (offset_ps) | 2.12 | -1.72 | 2.75 |
| t4_ps | 7.24 | 5.28 | 6.75 |
| t5_ps | 12.74 | 12.28 | 10.75 |
| t6_ps | 17.87 | 19.16 | 14.75 |
| t7_ps | 23.37 | 26.28 | 18.88 |
| step_ps (largest) | 5.50 | 7.38 | 4.13 |
| width_m1_ps | 5.38 | 6.50 | 4.13 |
| width_p1_ps | 5.13 | 7.00 | 4.00 |
| slow_ps | 0 | 0.25 | 0 |
| power_mw at 125 MHz | 0.735 | 0.647 | 0.876 |
| comparisons | 38 | 41 | 37 |

The widths are t3 - t2 and t4 - t3, the ranges of e that give the codes -1 and +1, so there is no zero code. Power is the charge of one settled 8 ns period at e = 0 (the second of two) times the supply.

Threshold 3 sits 2.1 ps above the lock point at tt, 1.7 ps below it at ss and 2.8 ps above it at ff, under half a step at each corner. The offset is the sum of a start stage, five steps, the clock buffer against the data buffer, and the 34 ps aperture of the flop, and these do not scale alike from tt to ss; the 2 um trim splits the difference between the corners. The codes -1 and +1 are about one step wide at every corner.

## Slow decisions near a threshold

When the stop edge arrives a fraction of a picosecond ahead of the data, the sense amplifier starts to pull op down while dn is still high. dn then falls and dp rises, so the y side is cut off and op is left at about 0.55 V while on discharges slowly through a weakly driven x side. In three single comparisons at tt with e 0.75 to 0.95 ps above threshold 0, q0 first fell to 0 about 1 ns after the start edge and rose to 1 only 1.3 to 1.8 ns after it. In the runs above every output had settled 3.5 ns after the start edge, except within slow_ps of its threshold (0.25 ps at most). The logic captures 4 ns after the reference edge, so the code it reads near a threshold is the settled one, and an output caught while still moving is a metastable capture within that fraction of a picosecond. Such a comparison can land on either side at the capture instant, and two runs of the same circuit that place a comparison there can then differ by one bracket (see Testbench history).

## Mismatch

The row tdc_step_mismatch holds the largest step of each of 10 fixed-seed samples at tt, ss and ff to 12 ps.

| Attempt | Design | Run | Worst of 10 | Samples over 12 ps |
|---|---|---|---|---|
| 1 | line inverters 1/2 um, clock buffer 0.5/1 then 2/4 um, data buffers 0.44/0.88 um, all at 0.13 um | full CI run (`signoff run`, schematic) | 17.5 ps | 5 |
| 2 | this design | `signoff sim signoff/bomrell.toml tdc --corner tt,ss,ff --samples 10 -j 2` (schematic) | 9.50 ps | 0 |
| 2 | stop line 1.2 times the start widths, 4.3 um trim, 50 ps step limit | clean-clone CI run of commit 972a337 (`signoff run`, schematic), row judged at tt | 9.50 ps | 0, all 10 measured |
| 3 | the same design, row judged at tt, ss and ff | `signoff sim signoff/bomrell.toml tdc --corner ss --samples 10 -j 2` (commit 0d8901b), and the clean-clone CI run of commit b3b1f07 | 12.875 ps at ss | 4 at ss (samples 3, 6, 7, 9), 0 at tt and ff |
| 4 | this design: stop line 1.13 times the start widths, 2 um trim | `signoff sim signoff/bomrell.toml tdc --corner C --out DIR` at tt, ss and ff (commit 3564b0d, schematic) | 8.00 (tt), 11.00 (ss), 6.50 (ff) ps | 0, row met at every corner |

In attempt 2 signoff printed the row as not measured, because one comparison of sample 7 stopped with "Timestep too small" at xdut.sb0 and signoff voids a run whose log shows an ngspice error (see TDC design failures). Sample 7 was run again with ngspice from the netlist that signoff wrote for it, with the deck of that time and a step limit of 50 ps. It did not stop, and its figures are in the table. The other sample figures below were made with the earlier limit of 400 ps, and on sample 7 the two limits gave the same thresholds within 0.02 ps. The samples at ss and ff that the same command started were stopped, since the row was then judged at tt. The table under it is of attempt 2.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| step_ps | 7.00 | 8.63 | 8.88 | 8.63 | 8.88 | 9.13 | 9.50 | 7.63 | 9.50 | 7.63 |
| offset_ps | -1.84 | 3.87 | -7.83 | -0.62 | -3.75 | -8.67 | 4.44 | -0.19 | 2.77 | -5.53 |

Attempt 4, each sample's largest step and offset (threshold 3) in ps:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| step_ps, tt | 5.50 | 7.25 | 7.00 | 7.00 | 7.00 | 7.63 | 8.00 | 6.50 | 8.00 | 6.00 |
| step_ps, ss | 7.63 | 9.00 | 9.63 | 9.88 | 9.13 | 9.88 | 11.00 | 8.63 | 11.00 | 8.00 |
| step_ps, ff | 4.50 | 5.38 | 5.75 | 5.88 | 5.50 | 5.88 | 6.00 | 5.00 | 6.50 | 5.00 |
| offset_ps, tt | 1.65 | 7.33 | -4.23 | 3.21 | -0.39 | -4.67 | 6.93 | 3.15 | 5.74 | -2.64 |
| offset_ps, ss | -2.58 | 5.76 | -10.45 | 0.74 | -4.58 | -12.16 | 5.45 | -0.94 | 3.06 | -7.94 |
| offset_ps, ff | 2.52 | 6.08 | -2.11 | 3.40 | 0.67 | -2.07 | 5.90 | 4.04 | 5.42 | -0.93 |

In attempt 3 the largest step of a sample spread by about 0.2 of the nominal step (one sigma) at every corner, and the worst of ten at ss sat 3.4 ps above the nominal 9.5 ps. A stop line of 1.13 times the start widths brings the nominal step at ss from 9.5 to 7.4 ps, and the worst sample now reads 11.0 ps, 1 ps under the limit. The smaller step raises the detector's gain by about a third at every corner. At ss the model bench then read a jitter of 0.748 ps, a bandwidth of 1.77 MHz, 0.76 dB of peaking and lock in 80.8 us (0.745, 1.57, 0.75 and 80.9 in the CI run of commit b3b1f07), and the loop bench a model agreement of 8.83% with no lock faults (`signoff sim signoff/bomrell.toml model` and `loop` at ss, commit 7773cd0, whose TDC is that of 3564b0d). The model bench at tt and ff ran at commit 7184475 (the merge) and read the figures that the CI run of ec937d4 gives in the datasheet; the loop bench at tt and ff ran only in CI (model agreement at ff: Closed loop note, Results). At the slow cold crossing the ten samples read 7.5 to 11.0 ps (Crossings note). A ratio of 1.15 with the 4.3 um trim was tried first at ss alone: 8.5 ps, with threshold 3 11.3 ps below the lock point, so the trim was cut to 2 um.

Threshold shifts for a 100 mV source in series with the gate of one device of flop 5 at a time, at tt, on the design of attempt 2 (stop line 1.2 times the start widths). Each figure is t5 from the bisection deck of that time with its first pass narrowed to 0 to 24 ps in steps of 4 ps, bisection to 0.25 ps on threshold 5 alone, and the power run left out. The last column scales the shift to one sigma of Vt from the kit's mismatch model (3.9 mV um for NMOS and 2.2 mV um for PMOS over the square root of the gate area).

| Device | W/L (um) | Shift of t5 for +100 mV (ps) | Per sigma of Vt (ps) |
|---|---|---|---|
| clock buffer, first stage NMOS (XMc5an) | 4/0.15 | +8.11 | 0.41 |
| clock buffer, second stage PMOS (XMc5bp) | 12/0.2 | -6.35 | 0.09 |
| data buffer NMOS, dn (XMg5nn) | 4/0.15 | -3.88 | 0.20 |
| data buffer PMOS, dp (XMg5pp) | 4/0.2 | +0.97 | 0.02 |
| start stage NMOS (XMs8an) | 5/0.13 | -8.32 | 0.40 |
| start stage tap PMOS (XMs8bp) | 10/0.2 | +7.41 | 0.12 |
| latch input, dp side (XMi5p) | 2/0.13 | -0.87 | 0.07 |

Without an offset the same run gave t5 = 12.50 ps, and each shift carries the 0.25 ps bracket of its two runs. In attempt 1 the first clock-buffer NMOS (0.5/0.13 um) moved its threshold by 13.3 ps for 100 mV, about 2 ps a sigma. The clock buffer and a line stage now give about 0.4 ps a sigma each. Gate length also varies in the kit's model (2 nm at one sigma), which is why every PMOS that drives a rising edge is 0.2 um long.

## Testbench history

The first testbench swept e from -40 to +40 ps in 161 comparisons of 0.5 ps at a 1.5 ns period, with each comparison following the last. It took 12 minutes at tt, 8 at ss and 14 at ff. The bisection deck that replaced it reached the same 0.5 ps bracket in 45 to 50 comparisons and took 5.8 to 7.1 CPU minutes a run.

### Bisection deck, first version

Both decks read the previous circuit (the one of attempt 1) at tt. The sweep's figures are those of its recorded run, and the sweep was not run again. The bisection deck, in its first version that read the outputs 1.5 ns after the start edge, was run with ngspice on the same netlist.

| Figure | sweep of 161 comparisons | bisection (first version, outputs read 1.5 ns after the start edge) |
|---|---|---|
| t0_ps | -20.3 | -23.78 |
| t1_ps | -14.3 | -17.78 |
| t2_ps | -7.3 | -10.78 |
| t3_ps | 0.16 | -4.28 |
| t4_ps | 7.2 | 3.22 |
| t5_ps | 13.2 | 10.22 |
| t6_ps | 19.7 | 16.22 |
| t7_ps | 26.7 | 23.35 |
| step_ps | 7.50 | 7.50 |
| comparisons, minutes | 161, 12 | 46, 3.3 |

Every threshold moved down by 3.0 to 4.4 ps, and the steps agree within 1 ps. The cause is in the old circuit, not in the method. A deck of two comparisons at the sweep's period read the sweep's thresholds 2 and 3 (between -8 and -7 ps, and between -1 and 0 ps, in 1 ps steps) whether the first comparison had read all zeros or all ones. The floating tail of the sense amplifier sat at 0.725 V after 800 ps of precharge and at 1.008 V when settled, and the bisection deck starts every comparison settled (see TDC design failures). The present circuit precharges the tail, so its thresholds no longer depend on the time since the last comparison. The sweep cannot be run on the present circuit, because its lines need about 3.2 ns at tt to return after a falling edge, longer than the sweep's 800 ps low time.

### CPU cut

One run of the previous deck at tt (49 comparisons, 5.8 CPU minutes alone on a quiet machine) was read from ngspice's rusage after every transient:

- The power run took about 4640 Newton iterations, 25 s.
- A comparison took about 1640 iterations. About 280 of them went to the operating point, where the first Newton pass failed and ngspice fell back to gmin stepping, and about 320 to the return of both lines after a falling edge that the deck put 3 ns after the rising one, before the read.
- The rest went to the decisions (0.2 to 1.4 ns, under trtol = 1) and to the 50 ps step limit up to the read.

The present deck gives the operating point its guess (12 iterations), holds both pins high to the read, and starts the coarse pass at e = 0, which saves 7 to 9 comparisons. A single comparison at tt now takes about 1050 iterations. Several comparisons in one transient at 125 MHz were not used, because each would carry the lines' return and the rest of the period, which costs more than the operating point does with the guess.

Both decks were run through signoff on the same schematic, the previous one from a copy of it. The tt run of the previous deck ran alone on a quiet machine. Every other run shared a machine with a load average of 10 to 15 on 8 cores, and the ss, ff and sample runs of the two decks ran side by side, so their CPU minutes are higher than on a quiet machine. Samples 1 and 2 are signoff's fixed-seed samples at tt (`--samples 2`).

| Figure | tt, previous | tt, present | ss, previous | ss, present | ff, previous | ff, present |
|---|---|---|---|---|---|---|
| t0_ps | -21.74 | -21.75 | -32.79 | -32.75 | -14.72 | -14.75 |
| t1_ps | -15.12 | -15.25 | -24.29 | -23.75 | -9.72 | -9.75 |
| t2_ps | -7.74 | -7.75 | -15.16 | -14.75 | -4.59 | -4.75 |
| t3_ps | -1.11 | -1.13 | -6.29 | -6.25 | 0.78 | 0.75 |
| t4_ps | 5.76 | 5.75 | 3.21 | 3.25 | 5.78 | 5.75 |
| t5_ps | 12.26 | 12.25 | 12.21 | 12.25 | 11.28 | 11.25 |
| t6_ps | 19.39 | 19.38 | 21.09 | 21.13 | 16.28 | 16.38 |
| t7_ps | 26.26 | 26.25 | 30.34 | 30.25 | 21.78 | 21.75 |
| step_ps | 7.38 | 7.50 | 9.50 | 9.50 | 5.50 | 5.50 |
| width_m1_ps | 6.63 | 6.63 | 8.88 | 8.50 | 5.38 | 5.50 |
| width_p1_ps | 6.88 | 6.88 | 9.50 | 9.50 | 5.00 | 5.00 |
| slow_ps | 0.13 | 0.25 | 0.25 | 0.25 | 0 | 0 |
| power_mw | 0.740 | 0.740 | 0.648 | 0.648 | 0.876 | 0.876 |
| comparisons | 49 | 41 | 50 | 43 | 45 | 36 |
| CPU minutes | 5.8 (quiet) | 4.2 | 7.1 | 4.3 | 6.8 | 3.9 |

| Figure | sample 1, previous | sample 1, present | sample 2, previous | sample 2, present |
|---|---|---|---|---|
| t0_ps | -18.33 | -18.32 | -17.12 | -17.12 |
| t1_ps | -12.70 | -12.70 | -10.12 | -10.12 |
| t2_ps | -6.83 | -6.70 | -3.99 | -4.12 |
| t3_ps | -1.83 | -1.82 | 3.88 | 3.88 |
| t4_ps | 4.80 | 4.68 | 10.88 | 10.88 |
| t5_ps | 11.30 | 11.30 | 17.38 | 17.26 |
| t6_ps | 18.30 | 18.80 | 26.01 | 26.01 |
| t7_ps | 24.80 | 24.80 | 31.51 | 31.38 |
| step_ps | 7.00 | 7.50 | 8.63 | 8.75 |
| slow_ps | 0.25 | 0.25 | 0.13 | 0.25 |
| comparisons | 49 | 42 | 49 | 41 |

The `--samples 2` command, which also runs nominal tt, took 12.3 CPU minutes with the present deck and 20.8 with the previous one, side by side (4.1 and 6.9 minutes a run). A CI run holds 17 runs of the deck (11 in the tdc bench and 6 in the loop and model benches), so on that machine they take about 70 CPU minutes in place of about 117.

Most thresholds agree within 0.16 ps, and the power within 0.1%. Three differ by more than the ±0.25 ps of a single threshold: t1 and t2 at ss (0.54 and 0.41 ps) and t6 of sample 1 (0.50 ps). For t1 at ss and t6 of sample 1 we ran single comparisons of both kinds from signoff's netlists, 0.125 to 0.25 ps apart. In both decks the outputs at the bracket edge were still moving between 3.7 ns and the read (e = -24.0 ps for t1 at ss, 18.55 to 18.68 ps for t6 of sample 1). At e = -24.0 ps and 18.55 ps the previous deck read 1, with the output rising only after its falling edge at 3.3 ns, while the present deck read 0. Both brackets end at that comparison, so their middles lie about 0.5 ps apart. These are the slow decisions that slow_ps sizes, and neither deck resolves a threshold closer than that. The step moved by 0.5 ps at most, which is what two thresholds of ±0.25 ps allow.

At ss the previous deck's operating point left the hold latches of flops 0, 2, 5 and 6 at 0.62 V, between their two states, and the other four at 0. The guess now starts every latch at 1. Flops 3, 4 and 7 started at 0 in the previous deck and moved by under 0.1 ps, so the start state of a latch moved its threshold by less than 0.1 ps.

## Limits of the testbench

- Every comparison starts from the operating point with one rising edge on each pin, and the pins stay high to the read. The lines' return after a falling edge, and the hold of q across it, are covered only by the power run, which runs two periods of 125 MHz at 50% duty and reads no output.
- The testbench needs trtol = 1. With the default the latch decisions move by several picoseconds and the thresholds come out of order (see TDC design failures).
- The mismatch samples vary every device of the block and of the testbench's driving inverters. The pin offset is measured on every run, so the drivers move e but not the thresholds. The DTC and its bias block vary too, and their delay moves every threshold alike, as it moves the lock point in the chip.
- The operating-point guess names nodes inside the schematic. On a netlist that renames them, ngspice drops the guess without a message and every comparison again pays for gmin stepping.
- A comparison that stops early is run once more with a step limit of 5 ps, but signoff still voids a run whose log shows the stop. With the limit of 50 ps no run of the present deck has stopped (tt, ss, ff and samples 1 and 2 above).
