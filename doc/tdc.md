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

The step is the delay difference of a start stage (5 um NMOS) and a stop stage (6 um NMOS), with the same device ratios and the same loads on both lines. Every line node drives exactly one buffer input of 4/0.15 um NMOS and 4/0.2 um PMOS (a data buffer, the first clock-buffer stage, or a dummy) and carries a wire-load estimate of 1.5 fF. A wire estimate that is off moves both lines alike, so the step follows the width ratio rather than a few femtofarads of difference.

Each flop sees its data through two buffers, dp from the start mid node and dn from the start tap, and its clock through two inverters from the stop tap. The buffers also keep the latch kickback off the lines. The flop is a StrongARM latch with all five inner nodes (on, op, x, y and the tail) precharged while the clock is low, followed by two equal inverters and a NOR hold latch.

Threshold 3 is placed on the lock point by three leading start stages against two stop stages, and by a gate load of 4.3 um on the first stop node. The flop still reads 1 when its data arrives about 34 ps after its clock (tt), and this aperture is part of the offset.

| Device | W/L (um) | Reason |
|---|---|---|
| start stage | 5/0.13 n, 2.5/0.2 p, then 2.5/0.13 n, 10/0.2 p | slow line, the width sets the step |
| stop stage | 6/0.13 n, 3/0.2 p, then 3/0.13 n, 12/0.2 p | fast line, 1.2 times the start widths |
| input inverters | 0.5/0.13, 1/0.13, then 1/0.13, 2/0.13 | light load on ref_clk and div_clk |
| stop trim | 4.3/0.13 gate | centres threshold 3 on the lock point |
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

The tdc testbench (benches/tdc.sp) drives start and stop through sg13g2_inv_2 from pulse sources with 30 ps edges and loads each q with an sg13g2_inv_1 input and 5 fF of wire. Every comparison is a transient of its own that starts from the operating point, with one rising edge on each pin, and the outputs are read 4 ns after the start edge, where the logic captures them. A first pass of 15 comparisons steps e from -48 to +64 ps in 8 ps. Each later comparison halves the widest bracket that is still open, and all eight outputs of every comparison narrow the brackets they fall in, until every bracket is 0.5 ps or less. A threshold is the middle of its bracket, with the pin offset measured on every run added. A threshold is printed as failed if it is not crossed, if its bracket stays wider than 0.5 ps, or if a reading disagrees with it by more than 1 ps or more than once. The step is failed if any threshold is, and also if any two adjacent thresholds are out of order or equal.

signoff runs the testbench as a command bench through benches/project_deck.py, under the name that the loop and model benches give the same deck, so each corner's nominal run is simulated once and copied by the others (doc/cpu_budget.md). The mismatch samples run on their own.

The testbench also reads every output 500 ps before the capture instant. Near a threshold the sense amplifier can take over 1 ns to resolve (see below), and slow_ps gives the widest distance from its threshold at which an output still moved in that window.

Thresholds from `signoff sim signoff/bomrell.toml tdc --corner tt,ss,ff --samples 10 -j 2` (schematic with wire-load estimates, 45 to 50 comparisons a run):

| Figure | tt | ss | ff |
|---|---|---|---|
| t0_ps | -21.75 | -32.79 | -14.73 |
| t1_ps | -15.13 | -24.29 | -9.73 |
| t2_ps | -7.75 | -15.16 | -4.60 |
| t3_ps (offset_ps) | -1.13 | -6.29 | 0.77 |
| t4_ps | 5.75 | 3.21 | 5.77 |
| t5_ps | 12.25 | 12.21 | 11.27 |
| t6_ps | 19.37 | 21.09 | 16.27 |
| t7_ps | 26.25 | 30.34 | 21.77 |
| step_ps (largest) | 7.38 | 9.50 | 5.50 |
| width_m1_ps | 6.63 | 8.88 | 5.38 |
| width_p1_ps | 6.88 | 9.50 | 5.00 |
| slow_ps | 0.13 | 0.25 | 0 |
| power_mw at 125 MHz | 0.74 | 0.65 | 0.88 |

The widths are t3 - t2 and t4 - t3, the ranges of e that give the codes -1 and +1, so there is no zero code. Power is the charge of one settled 8 ns period at e = 0 (the second of two) times the supply.

Threshold 3 sits within 0.15 of a step of the lock point at tt and ff, but 6.3 ps (0.66 of a step) below it at ss. The offset is the sum of a start stage, five steps, the clock buffer against the data buffer, and the 34 ps aperture of the flop, and these do not scale alike from tt to ss. At ss the loop therefore locks with div_clk about 6 ps ahead of ref_clk. The codes -1 and +1 are still about one step wide at every corner.

## Slow decisions near a threshold

When the stop edge arrives a fraction of a picosecond ahead of the data, the sense amplifier starts to pull op down while dn is still high. dn then falls and dp rises, so the y side is cut off and op is left at about 0.55 V while on discharges slowly through a weakly driven x side. In three single comparisons at tt with e 0.75 to 0.95 ps above threshold 0, q0 first fell to 0 about 1 ns after the start edge and rose to 1 only 1.3 to 1.8 ns after it. In the runs above every output had settled 3.5 ns after the start edge, except within slow_ps of its threshold (0.25 ps at most). The logic captures 4 ns after the reference edge, so the code it reads near a threshold is the settled one, and an output caught while still moving is a metastable capture within that fraction of a picosecond.

## Mismatch

The row tdc_step_mismatch holds the largest step of each of 10 fixed-seed samples at tt to 12 ps.

| Attempt | Design | Run | Worst of 10 | Samples over 12 ps |
|---|---|---|---|---|
| 1 | line inverters 1/2 um, clock buffer 0.5/1 then 2/4 um, data buffers 0.44/0.88 um, all at 0.13 um | full CI run (`signoff run`, schematic) | 17.5 ps | 5 |
| 2 | this design | `signoff sim signoff/bomrell.toml tdc --corner tt,ss,ff --samples 10 -j 2` (schematic) | 9.50 ps | 0 |
| 2 | this design, 50 ps step limit | clean-clone CI run of commit 972a337 (`signoff run`, schematic) | 9.50 ps | 0, all 10 measured, row met |

In attempt 2 signoff printed the row as not measured, because one comparison of sample 7 stopped with "Timestep too small" at xdut.sb0 and signoff voids a run whose log shows an ngspice error (see doc/failures/tdc.md). Sample 7 was run again with ngspice from the netlist that signoff wrote for it, with the present deck, whose comparisons have a step limit of 50 ps. It did not stop, and its figures are in the table. The other figures in this note were made with the deck's earlier limit of 400 ps, and on sample 7 the two limits gave the same thresholds within 0.02 ps. The samples at ss and ff that the same command started were stopped, since the row is judged at tt.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| step_ps | 7.00 | 8.63 | 8.88 | 8.63 | 8.88 | 9.13 | 9.50 | 7.63 | 9.50 | 7.63 |
| offset_ps | -1.84 | 3.87 | -7.83 | -0.62 | -3.75 | -8.67 | 4.44 | -0.19 | 2.77 | -5.53 |

Threshold shifts for a 100 mV source in series with the gate of one device of flop 5 at a time, at tt. Each figure is t5 from benches/tdc.sp with its first pass narrowed to 0 to 24 ps in steps of 4 ps, bisection to 0.25 ps on threshold 5 alone, and the power run left out. The last column scales the shift to one sigma of Vt from the kit's mismatch model (3.9 mV um for NMOS and 2.2 mV um for PMOS over the square root of the gate area).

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

The previous testbench swept e from -40 to +40 ps in 161 comparisons of 0.5 ps at a 1.5 ns period, with each comparison following the last. It took 12 minutes at tt, 8 at ss and 14 at ff. The bisection deck reaches the same 0.5 ps bracket in 45 to 50 comparisons. In the `signoff sim` run above each run took 5.7 minutes at tt, 5.6 at ss and 6.5 at ff, with two runs side by side and other jobs on the machine, against the aim of 5 minutes. A comparison costs about 7 s of CPU at tt. Its operating point takes 1 to 3.5 s of that, because the hold latches sit between their two states there and ngspice falls back to gmin stepping.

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

Every threshold moved down by 3.0 to 4.4 ps, and the steps agree within 1 ps. The cause is in the old circuit, not in the method. A deck of two comparisons at the sweep's period read the sweep's thresholds 2 and 3 (between -8 and -7 ps, and between -1 and 0 ps, in 1 ps steps) whether the first comparison had read all zeros or all ones. The floating tail of the sense amplifier sat at 0.725 V after 800 ps of precharge and at 1.008 V when settled, and the bisection deck starts every comparison settled (see doc/failures/tdc.md). The present circuit precharges the tail, so its thresholds no longer depend on the time since the last comparison. The sweep cannot be run on the present circuit, because its lines need about 3.2 ns at tt to return after a falling edge, longer than the sweep's 800 ps low time.

## Limits of the testbench

- Every comparison starts from the operating point with one rising edge on each pin. The lines' return after a falling edge is covered only by the power run, which runs two periods of 125 MHz at 50% duty.
- The testbench needs trtol = 1. With the default the latch decisions move by several picoseconds and the thresholds come out of order (see doc/failures/tdc.md).
- The mismatch samples vary every device of the block and of the testbench's driving inverters. The pin offset is measured on every run, so the drivers move e but not the thresholds.
- Threshold 3 is 6.3 ps below the lock point at ss (see Thresholds).
- A comparison that stops early is run once more with a step limit of 5 ps, but signoff still voids a run whose log shows the stop. With the limit of 50 ps sample 7 ran without a stop, and the other runs have not been repeated with it.
