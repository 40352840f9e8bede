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
