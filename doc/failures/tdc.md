# TDC design failures

## Sense amplifier remembered its last decision

Seen on the tdc bench at tt (schematic, 41 comparisons of 2 ps, swept up and then down). The first version took the flop's data straight from the start line's tap and mid node, had no precharge on the inner nodes of the sense amplifier, and drove a NAND hold latch directly from the sense-amplifier outputs. Every threshold read 10 to 14 ps higher on the upward sweep than on the downward one, and two thresholds crossed over.

Cause: the inner nodes kept a charge that depended on the previous decision, and the NAND latch loaded the two outputs unequally depending on its state. A 250 ps clock pulse in the bench also let slow decisions end before the latch was set, so the latch kept the old code.

Fix: all four nodes of the sense amplifier are precharged, both outputs drive equal inverters into a NOR hold latch, and the bench holds the clock high for 700 ps. The hysteresis fell to a few picoseconds.

## Latch kickback shifted later thresholds

Seen on the tdc bench at tt (schematic, 31 comparisons of 10 ps and 41 of 2 ps). With the flop inputs on the line taps, the steps between thresholds ranged from 2 to 20 ps although the line stages differ by a steady 8.5 ps (detailed single-comparison run with a 1 ps step limit).

Cause: when a flop fires, its tail pulls the common source down and couples into the tap that the start edge is about to pass, so every earlier decision changes the delay seen by the later stages.

Fix: each tap drives the flop through its own small inverter pair (dp, dn), so the kickback lands on the buffer and not on the line.

## Deck stopped with "Timestep too small"

Seen twice on the tdc bench at tt (schematic, one upward and one downward sweep), at a node of the first stages of the start line, 10 to 21 ns into the run. The deck then fails its pin measures and prints every threshold as failed, as intended.

Cause: not found. Both stops came with the default truncation tolerance and the step limit left at 400 ps. They have not been seen since trtol was set to 1.

Fix: none in the circuit. A stopped run voids the figures, so it cannot pass silently.

## Thresholds out of order at the default truncation tolerance

Seen on the tdc bench at tt (schematic, 41 comparisons of 2 ps). With trtol at its default of 7 the thresholds came out at -18, -14, 0, 10, 24, 30 and 34 ps, and one output flipped more than three times. The same deck with a 4 ps step limit gave steps of 8 to 10 ps in order, and so did trtol = 1 (within one 2 ps sweep step).

Cause: the sense amplifier resolves 50 to 150 ps after its clock, and the truncation control let the time step grow over the decision, so the numerical error moved each decision by several picoseconds.

Fix: the bench sets trtol = 1. This costs about four times the run time of the default.

## Step over 12 ps at ss

Seen on the tdc bench at ss (schematic, 41 comparisons of 2 ps), with data buffers of 0.46/0.92 um: the step was 7.2 ps on average at tt but reached 12.1 ps at ss, where the thresholds spread from -32 to +43 ps.

Cause: the step follows the gate load that the data buffers put on the start line's mid node, and it grows by about 1.45 times from tt to ss.

Fix: data buffers of 0.44/0.88 um, with the stop-line trim cut from 3 to 2.4 um so that threshold 3 stays at e = 0.

## Step spread under mismatch

Seen in the full CI run (`signoff run`, tdc bench at tt, 10 mismatch samples, schematic): the largest step reached 17.5 ps, and 5 of the 10 samples were over 12 ps, against 7.5 ps without mismatch.

Cause: a 100 mV gate offset on the first clock-buffer NMOS of one flop (0.5/0.13 um) moved its threshold by 13.3 ps, about 2 ps for one sigma of its Vt, and that buffer sits in two adjacent steps. The step itself was a load difference of about 2.6 fF a stage, so a fraction of a femtofarad of wire would also have moved it.

Fix: see the next two entries. The flops now take their clock and data through buffers of 4 um, and the step comes from the width ratio of the two lines.

## First resize still spread by the PMOS length

Seen in a short arrival-time deck at tt (schematic, 10 fixed seeds, both edges 300 ps apart so that no latch fires near its data): with buffers of 2/4 um at 0.2 um on every line node and plain line inverters of 2.5/5 and 3/6 um at 0.13 um, the step spread by 2.4 ps (one sigma) about its nominal 8 ps.

Cause: one sigma of gate length (2 nm) on a line PMOS of 0.13 um moved the next thresholds by 1.1 to 1.4 ps, while the same length change on an NMOS moved them by under 0.1 ps. Every stage has one PMOS that drives its tap up and one NMOS that pulls its mid node down, so both lines added this term to every step.

Fix: every PMOS that drives a rising edge (line, clock buffer, data buffer) is 0.2 um long, and the lines are skewed, with narrow devices for the edge that only returns the line. The spread fell to 1.5 ps in the same deck.

## Wide skewed stages did not set the step

Seen in the same arrival-time deck at tt: with the tap PMOS three times the NMOS width at 0.2 um, start stages of 5 um and stop stages of 6.5 um gave a step under 1 ps, and 7.5 um on the stop line gave a negative step.

Cause: the gate of the tap PMOS was most of the load on the mid node, so the stage delay no longer depended on the width and both lines ran at their self-loaded speed.

Fix: the tap PMOS is twice the NMOS width, and the start and stop stages are 5 and 6 um, which gives the step from their ratio.

## Threshold moved with the time since the last comparison

Seen on the old circuit at tt (schematic): the single-comparison deck put every threshold 3.0 to 4.4 ps below the figures of the sweep of 161 comparisons at a 1.5 ns period. In a deck of two comparisons, the second one read the thresholds of the sweep whether the first had read all ones or all zeros.

Cause: the tail node of each sense amplifier was left floating while the clock was low. It charged through the input device held on by dn, so at the next clock edge it sat at 0.725 V after 800 ps of precharge and at 1.008 V when settled. The aperture of the flop, and every threshold with it, therefore followed the low time of the clock, which is 4 ns in the chip and 0.8 ns in the old sweep.

Fix: a fifth precharge device of 0.3 um pulls the tail to vdd while the clock is low, so the input pair is off and every node of the sense amplifier starts each comparison from the same state.

## Sweep over the CI budget

Seen in the timed runs of the tdc bench (schematic): 12 minutes at tt, 8 at ss and 14 at ff for 161 comparisons at trtol 1.

Cause: each comparison costs 4 to 7 s of CPU with trtol at 1, and the sweep spent most of its comparisons between thresholds, where no output changes.

Fix: the deck finds each threshold by bisection down to a bracket of 0.5 ps, the resolution of the old sweep. Its coarse pass was first 15 comparisons 8 ps apart (41 to 49 comparisons in all). It now starts at zero error and steps 8 ps each way only until every output has turned, and each comparison starts from an operating-point guess, which gives 36 to 43 comparisons and about 0.6 of the CPU time (doc/tdc.md).

## Outputs read before the last flops had decided

Seen in `signoff sim signoff/bomrell.toml tdc --corner tt,ss,ff` with the first bisection deck, which read the outputs 1.5 ns after the start edge: at ss thresholds 5 and 6 came out 6.5 ps apart against 9 to 10 ps for the others, and threshold 7 was failed.

Cause: at ss a start edge needs about 1.2 ns to reach the last tap, and the flop behind it then needs its decision and the hold latch, so the last outputs were read while still moving.

Fix: the deck reads every output 4 ns after the start edge, where the logic captures it, and reads it again 500 ps earlier to size any output that still moves.

## Slow decisions near a threshold

Seen in the deck above at tt and ss once the outputs were read twice: outputs still moved between 3.5 and 4 ns after the start edge, but only on comparisons within 0.25 ps of their threshold. A run of single comparisons at tt with e within 1 ps above threshold 0 showed q0 fall to 0 about 1 ns after the start edge and rise to 1 only 1.3 to 1.8 ns after it.

Cause: when the clock comes a little ahead of the data, the sense amplifier starts to discharge op through the dn side. dn then falls and cuts that side off, and op is left near 0.55 V while on discharges slowly, so the latch regenerates from an almost balanced state long after the edges, and the hold latch first follows the wrong side.

Fix: none yet in the circuit. The deck now reads the outputs at the capture instant and prints slow_ps, the widest distance from its threshold at which an output still moved, so the effect is sized on every run. A latch that holds its input pair on during the decision, or an arbiter, would remove it.

## Threshold 3 off the lock point at ss

Seen in the same `signoff sim` run: threshold 3 sat at -1.1 ps at tt, +0.8 ps at ff and -6.3 ps at ss, against the aim of a tenth of a step.

Cause: the offset is made of one start stage, five steps, the clock buffer against the data buffer, and the 34 ps aperture of the flop. The aperture and the buffers grow more than the line stages from tt to ss.

Fix: with the 2 um trim and the 1.13 ratio threshold 3 sits at +2.1, -1.7 and +2.8 ps at tt, ss and ff (commit 3564b0d), under half a step at each.

## Comparison stopped with "Timestep too small"

Seen in attempt 2 of the mismatch row (`signoff sim signoff/bomrell.toml tdc --corner tt,ss,ff --samples 10 -j 2`, tt sample 7): the 42nd comparison stopped at 2.36 ns with a time step of 5e-22 s at xdut.sb0, the output of the small start input inverter, long after the edges had passed it. The deck then read outputs from the stopped run, and signoff voided the sample, so the row was printed as not measured.

Cause: not found. The same node stopped the old sweep twice (see above).

Fix: every comparison now runs with a step limit of 50 ps, and a comparison that still stops is run once more at 5 ps before the deck voids itself. Sample 7 run again from signoff's own netlist with the 50 ps limit did not stop and gave a step of 9.5 ps, with every threshold within 0.02 ps of a run that repeated the stopped comparison at 5 ps.

## Step over 12 ps under mismatch at ss

Seen in `signoff sim signoff/bomrell.toml tdc --corner ss --samples 10 -j 2` (schematic, commit 0d8901b): the largest step of the ten samples ran from 10.0 to 12.875 ps, and four samples passed 12 ps. The nominal step there is 9.5 ps. The thresholds of the samples spread by 6 to 7.7 ps (one sigma) each, and the step by 0.95 ps.

Cause: at ss the nominal step leaves 2.5 ps to the limit, and the flops' offsets, which move single thresholds by several picoseconds, widen the largest gap between two neighbours by more than that in four samples of ten. The row is now judged at tt, ss and ff. In the clean-clone CI runs of commits 136422b and 8d1fb9d the worst of ten read 9.5 ps at tt, 12.875 ps at ss (samples 3, 6, 7 and 9 over 12 ps, the same values as the run at commit 0d8901b) and 7.5 ps at ff.

Fix: the stop line's stages are 1.13 times the start widths (were 1.2), and the trim on the first stop node is 2 um (was 4.3). The nominal step is 5.5, 7.4 and 4.1 ps at tt, ss and ff, and the worst of ten samples 8.0, 11.0 and 6.5 ps (`signoff sim signoff/bomrell.toml tdc --corner C`, commit 3564b0d). The smaller step raises the detector's gain by about a third; the model and loop benches were run again on it at ss (TDC note, Mismatch).

