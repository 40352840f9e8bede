# DTC design failures

Every run below is a design run with plain ngspice on the schematic: single edges at codes 0 and 2047 (and a few between) from the operating point, with the bias block from 50 uA, before the dtc bench existed or with a cut-down copy of it.

## Ramp current a third of its DC value

Seen at tt with the switch between vdd and the source and a 4/0.3 um diode at 50 uA. The full scale was 1.6 ns and the step 1.55 ps, which put the ramp current near 0.8 mA, while the same circuit at DC gave 2.5 mA with the ramp held at mid-rail.

Cause: with the switch open the source node fell to a threshold above the gate, and when the switch closed it jumped back to vdd and kicked the source's gate through its gate-source capacitance. The diode recovers on a time constant of several nanoseconds, so the whole ramp ran on a starved gate.

Fix: the switch moved to the drain side, so the source's source stays at vdd.

## vbn mirror in triode

Seen at tt, ss and ff with a 1/0.3 um diode at 50 uA. The ramp current read 1.74, 1.25 and 2.20 mA at tt, ss and ff against the 2.7 mA aimed at, and ss was more than twice as slow as ff.

Cause: the narrow diode needed about 0.9 V of gate drive, which left pd at 0.21 to 0.26 V and the vbn mirror's NMOS in triode, so its current followed the corner.

Fix: the diode takes the bias block's PMOS current density (8 um at 0.5 um for 50 uA), which leaves pd near 0.5 V. It now runs at 100 uA from two vbn units, at 1 um length.

## Switch dropped 0.3 V

Seen at DC with the ramp held at mid-rail: with a 60 um switch the source's drain sat at 0.87 V at tt, so the source had 0.33 V across it and 0.26 V at ss. The full scale spread 1.65 times from ff to ss, and the step at ss was 0.54 ps.

Cause: the switch's gate drive is only the drain node's voltage, and 60 um carried 2.5 mA with 0.3 V across it, so the source fell out of saturation at ss.

Fix: the switch is 200 um wide and drops about 0.15 V. The spread fell to 1.55.

## Second edge 25 ps later than the first

Seen at tt, code 2047, in two periods at 125 MHz with the source's gates on the diode node and a 2.4 pF MIM. The second edge's delay differed from the first by 25.5 ps, and holding the gate at its DC value with a source changed the full scale from 784 to 1071 ps.

Cause: the drain node falls by about 1 V when the switch closes and kicks the source's gate down through its gate-drain capacitance, which raises the current by a third. The diode pulls the gate back on a time constant close to the reference period, so each edge's current depends on the last.

Fix: an RC filter between the diode and the source's gates, now 1 Mohm and 5.4 pF. The gate then follows the drain node only capacitively, and the drain node ends each cycle at vdd where it began. repeat_ps fell to under 0.5 ps at every corner.

## Ramp not emptied at ss

Seen at ss, code 2047, in the same two-period run: the second edge came 9.2 ps early.

Cause: the 10 um reset NMOS left the ramp at 10 mV after the 4 ns low half of the reference, at 125 C and 1.14 V.

Fix: the reset NMOS is 40 um wide. repeat_ps reads -0.06 ps at ss.

## Delay noise of 0.68 ps

Seen in the first noise run of the bench at tt (code 2047): 0.46 ps from the ramp and 0.46 ps from the comparator. Most of the ramp's share lay below 30 MHz, the mirrors' noise passed by the diode node's own pole, and the comparator (2/4 um at 0.13 um) carried a small current at its crossing.

Fix: the RC filter above took the mirrors' noise off the ramp, the source went to 1 um length for its flicker noise, and the comparator and the edge driver were widened. The bench now reads 0.33 ps at tt and 0.45 ps at ss, still over the 0.3 ps target (DTC note, Results).

## Noise bias point read before the ramp's crossing at ff

Seen on the dtc bench at ff after the comparator was widened: the bench stopped with "stage c crosses before the stage ahead of it".

Cause: the bench took the ramp's edge at mid-rail, but at ff the wide comparator's threshold lies below mid-rail, so its output crossed first.

Fix: the ramp's edge is the comparator's crossing, with the ramp held at the level it has then, and each inverter's window is read from its own output's 10% point.

## Sign faults in the loop's ten transistor cycles

Seen on the loop bench at tt (`signoff sim signoff/bomrell.toml loop --corner tt --samples 0 -j 1`, commit 17ecc8a, schematic), with a 2/4 um input stage. The settling run agreed with the model (1.14%), but the ten cycles read codes of +1 at phase errors 4.2 and 1.5 ps below threshold 3 (two sign faults) and a model agreement of 39.4%.

Cause: the tdc bench drives ref_clk from one inv_2, the loop's analog top from an inv_2 and an inv_4. The sharper edge of the top made the DTC at code 0 4.8 ps faster (305.7 against 310.6 ps in a plain ngspice copy of both paths), so the top's threshold 3 lay that much below the bench's.

Fix: the input stage is 1/2 um. The two paths then differ by 1.1 ps, about what the TDC's own 0.5/1 um input stage gave before the DTC.

The loop bench at tt on commit 3fd4a62 then met the model agreement (17.22%) but still read one sign fault: a code of +1 at 351.0 ps against threshold 3 at 352.25 ps, 0.25 ps past the 1 ps guard. The remaining 1.1 ps between the two ref_clk buffers puts the top's threshold 3 near 351.2 ps, so that comparison sat on the threshold. Fix: the tdc bench and the loop bench's settling run and DTC delay run drive ref_clk as the top does, through an inv_2 and an inv_4 with the logic's two inv_1 and 3 fF of wire on it. The tdc bench at tt (commit 93d1c74) then put threshold 3 at 351.2 ps, where the top's threshold had been estimated.

## First div_clk edge ahead of the DTC's output after a restart

Seen on the restart bench at tt with the DTC between ref_clk and the TDC's start pin (trial on branch dtc, deck of commit 8ae574a, `signoff sim signoff/bomrell.toml restart --corner tt`). The first div_clk edge read -271 to +167 ps against ref_clk, inside the row, but -716 to -279 ps against the edge at the TDC's start pin.

Cause: the sequencer releases div_rst on a ref_clk edge, and the divider's first edge comes a fixed count later, so the window sat on ref_clk. The TDC compares against ref_clk delayed by the DTC (352 ps at tt at code 0), so the loop's first comparison after the restart started about one DTC delay early.

Fix: div_rst reaches the chain through a kit delay gate in the analog top, and the restart bench reads the first edge against the DTC's output.

## Reset delay too long at ss

Seen on the restart bench at ss with an sg13g2_dlygate4sd3_1 on div_rst (commit 93d1c74). The first edge read +137 to +575 ps against the DTC's output, 75 ps over the row, while tt read -193 to +244 ps.

Cause: the delay gate slows by about 1.45 times from tt to ss (125 C, 1.14 V), the DTC by about 1.3 times, so a gate sized on the DTC's tt delay moved the ss window too late.

Fix: an sg13g2_dlygate4sd2_1 and two sg13g2_inv_1 with 10 fF between them, about 0.32, 0.46 and 0.23 ns at tt, ss and ff. The window then lies inside the row at every corner (DTC note, In the loop).
