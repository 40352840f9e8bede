# TDC

The TDC compares the rising edge of div_clk with that of ref_clk once every reference cycle. It is a vernier of two inverter lines, a slow start line fed by ref_clk and a fast stop line fed by div_clk, with eight sense-amplifier flops. Flop i takes its data from start tap i and its clock from stop tap i, so it reads 1 when the start edge reaches its tap ahead of the stop edge. Each stage of the start line is slower than its stop stage by the step D, so threshold i sits about (i-3)D from the lock point, and threshold 3 sits at e = 0.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| start | in | ref_clk, from the ref_clk input buffer |
| stop | in | div_clk, from the TSPC /8 output |
| q0 to q7 | out | q_i = 1 when e > theta_i, CMOS levels |

Here e = t(stop rising) - t(start rising). The count n of ones gives the code 2n-7. Each q is valid within 1.5 ns of the stop edge and is held until the next stop edge. Each input sees one inverter of 0.5/1 um, about 2.5 fF of gate (estimate). Each output is rated for one flop D input and 5 fF of wire.

## Design

Both lines are chains of inverters of 1/2 um, two inverters a stage. The start line has two leading stages before tap 0, and the stop line has a gate load of 2.4 um on its first node. Together with the flop's aperture (the flop still reads 1 when its data arrives a little after its clock) these place threshold 3 at e = 0. The offset is made of line stages and gate loads, so it follows D over the corners.

The step comes from the load of the flop's data buffers. Every start tap and its mid node drive an inverter of 0.44/0.88 um, and these give the flop its differential data (dp, dn). On the stop line only the tap drives a clock buffer of 0.5/1 um, which is followed by 2/4 um driving the flop's clock. The buffers also keep the latch kickback off the lines.

The flop is a StrongARM latch with all four nodes precharged and a NOR hold latch behind two equal inverters. 
| Device | W/L (um) | Reason |
|---|---|---|
| line inverters | 1/0.13, 2/0.13 | fastest stage for its load, so line mismatch stays small |
| input inverters | 0.5/0.13, 1/0.13 | light load on ref_clk and div_clk |
| stop trim | 2.4/0.13 gate | sets threshold 3 at e = 0 |
| data buffers | 0.44/0.13, 0.88/0.13 | load on the start line that sets D |
| clock buffer | 0.5/0.13, 1/0.13 then 2/0.13, 4/0.13 | light on the stop line, fast clock edge at the latch |
| latch tail | 4/0.13 | twice the input pair, for a fast decision |
| input pair | 2/0.13 | |
| cross-coupled pair | 1.5/0.13 n, 1/0.13 p | |
| precharge | 0.3/0.13 | |
| hold latch | 0.5/0.13 n, 2/0.13 p (NOR) | |

## Thresholds

The tdc testbench (benches/tdc.sp) drives start and stop through sg13g2_inv_2 from pulse sources with 30 ps edges and loads each q with an sg13g2_inv_1 input and 5 fF of wire. The stop source runs 0.5 ps a period slower than the start source, so one transient of 161 comparisons sweeps e from -40 to +40 ps at the pins. The outputs are read just before the next comparison, and each threshold is placed halfway between the last comparison that reads 0 and the first that reads 1. A threshold that is not crossed, or that flips more than three times, is printed as failed, and so is the step.

Thresholds from the tdc testbench (schematic, 161 comparisons of 0.5 ps). The widths are the ranges of e that give the codes -1 and +1, measured by counting comparisons, so there is no zero code.

| Figure | tt | ss | ff |
|---|---|---|---|
| t0_ps | -20.3 | -28.3 | -15.4 |
| t1_ps | -14.3 | -20.2 | -10.3 |
| t2_ps | -7.3 | -10.2 | -5.3 |
| t3_ps (offset_ps) | 0.16 | 0.33 | 0.22 |
| t4_ps | 7.2 | 10.4 | 5.2 |
| t5_ps | 13.2 | 17.9 | 10.8 |
| t6_ps | 19.7 | 27.4 | 15.8 |
| t7_ps | 26.7 | 37.4 | 20.8 |
| step_ps (largest) | 7.50 | 10.53 | 5.53 |
| mean step, (t7 - t0)/7 | 6.7 | 9.4 | 5.2 |
| width_m1_ps | 7.5 | 10.5 | 5.5 |
| width_p1_ps | 7.0 | 10.0 | 5.0 |
| power_mw at 125 MHz | 0.18 | 0.16 | 0.21 |

The step at tt sits below the 8 ps of the plan, which keeps the ss step at 10.5 ps and leaves 1.5 ps against the 12 ps limit for mismatch. Power is scaled from the energy of one comparison to a 125 MHz rate.

## Limits of the testbench

- The testbench holds both clocks high for 700 ps of a 1.5 ns period, not 4 of 8 ns. Each latch still has over 400 ps to resolve, which can only matter very close to a threshold.
- The lines carry no wire-load estimates yet. Adding them will move D and the offset, so the trims must be set again.
- The testbench needs trtol = 1. With the default the latch decisions move by several picoseconds and the thresholds come out of order (see doc/failures/tdc.md).
- A run takes about 12 minutes at tt, 8 at ss and 14 at ff on one thread, well over the 5 minutes planned. The mismatch row (10 samples) has not been run yet.
