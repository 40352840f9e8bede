# DTC

The digital-to-time converter delays the reference edge on its way to the TDC's start line by an 11-bit code. A PMOS current source charges a node (the ramp) from 0 V, and the ramp is loaded by a bank of MIM capacitors whose bottom plates the code switches to vss. An inverter pair then turns the ramp's crossing into a sharp rising edge. The delay grows with the charge that the ramp must take, so each capacitor adds a fixed step. Because the charge sets the delay and the current is a function of the ramp's voltage alone, the curve stays linear even where the capacitances are not.

The current comes from the bias block's vbn through a two-unit NMOS mirror, a local PMOS diode and an RC filter to the source's gates. Its size does not follow the supply and the transistor corner as an inverter's would, so the full scale spreads by about 1.5 times from ff to ss, inside the 1.8 times that the range and the step leave between them.

The DTC sits ahead of the TDC's start line at code 0, its least delay and noise, while the loop runs in integer mode (In the loop, below). The logic will drive dtc_code[10:0] in fractional mode.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| vbn | in | gate of the bias block's NMOS mirror unit, two units (about 20 fF of gate) |
| in | in | ref_clk, rising edge delayed; 1/2 um inverter, about 5 fF |
| out | out | to the TDC's start input and 3 fF of wire |
| d0 to d10 | in | code, d10 the MSB; kit buffer inputs, each rated for 2 fF of wire |

## Design

- **Edge driver.** Three inverters (1/2, 8/16 and 32/64 um) turn the rising reference edge into the falling gate edge g of the ramp switch and the reset device. The first is narrow so that the delay follows the edge of ref_clk little (DTC design failures).
- **Ramp.** The source (688/1 um) feeds the ramp through a 200 um switch on its drain side, and a 40 um NMOS empties the ramp while the reference is low. The switch sits on the drain side because on the source side the source node's swing kicked the source's gate through its gate-source capacitance, and the ramp current fell to a third of its DC value (DTC design failures).
- **Bias filter.** A 1 Mohm rppd and a 5.4 pF MIM filter the source's gates, with a pole near 20 kHz. The filter keeps the mirrors' noise off the ramp, and its time constant of several microseconds means that the gate only follows the switch node capacitively. The switch node starts and ends each cycle at vdd, so one edge does not move the next (repeat_ps below).
- **Bank.** Bits 0 to 7 are binary, one MIM each from 1.2 um (2.35 fF) to 14.1 um square. The sides are solved with the kit's perimeter term so that bit b is 2^b times bit 0 at the typical cap corner. Bits 8 to 10 are decoded inside the cell by kit gates into seven thermometer units of 256 LSB (20 um squares), so a major carry switches one unit and the rest of the bank together. Every switch is an NMOS from the bottom plate to vss, 0.5 um wide per 2.35 fF. An open switch lets its plate ride up with the ramp, so its junction is never forward biased, and it still loads the ramp with about a fifth of its MIM through the junction.
- **Comparator.** A 32/64 um inverter at 0.2 um length and an 8/16 um output inverter. The large first stage is for noise. It sees a slow ramp and is the main source of the bow in the curve.

The device reasons are beside each device in analog/dtc.sp. Wire-load estimates sit on every internal net: 20 fF on the ramp for about 150 um of feed over the bank, 2 to 5 fF on the code lines, and 4% of each MIM on its bottom-plate node.

## Testbench

benches/dtc.py runs at each corner. The DTC is driven from an sg13g2_inv_2 through 3 fF of wire, as the TDC's own bench drives its pins, and loaded by a copy of the TDC's start stage. It has its own supply, and the bias block runs from 50 uA.

Delay. Each measured code is a transient of its own from the operating point, with one rising edge, a 2 ps step limit and 3.6 ns of run. The delay is read at mid-rail from the DTC's input to its output. We run 80 codes:

- every multiple of 32 (64 codes) and 2047
- bits 0 to 4 alone (1, 2, 4, 8, 16)
- the code below every binary and thermometer carry (31, 63, 127, 255, 511, 767, 1023, 1279, 1535, 1791)

The other codes are composed. A code between two multiples of 32 takes the delay of the lower one plus the measured step of its span, split in the ratio of the weights of bits 0 to 4 measured alone from code 0. Every thermometer carry and the first carry into each of bits 5 to 7 are measured on both sides, and the other carries of bits 5 to 7 are read from the span's ends. The composed curve carries the relative weights of bits 0 to 4 but not their change along the curve. The curve (code, delay, INL, measured) goes to dtc_delays/dtc_inl.csv in the run folder.

| Figure | Definition |
|---|---|
| range_ps | delay at 2047 less delay at 0 |
| lsb_ps | range_ps / 2047 |
| inl_ps | largest deviation from the line through both end points, with its sign |
| dnl_lsb | largest deviation of a step from lsb_ps, in LSB, with its sign |
| zero_ps | delay at code 0 |
| noise_ps | rms delay noise of one edge at code 2047, the sum in power of the six stages |
| power_mw | supply charge of the second of two 125 MHz periods at code 2047, times vdd |
| repeat_ps | delay of that second edge less the first, at code 2047 |

Noise. The bench reads each stage's bias point from the transient at code 2047 and runs one .noise deck with a copy of the DTC for each stage. In each copy the stage's input is held at its voltage at the edge and its output node at its own level through a sensed 0 V source, so the output of the noise run is the stage's noise current into that node. An inverter's edge is its output's mid-rail crossing, and its window runs from the output's 10% point to that crossing. The ramp's edge is the comparator's mid-rail crossing, with the ramp held at its level then, and its window starts when g crosses mid-rail. The stage integrates its noise current over its window, so its delay noise is

  sigma^2 = (1/I^2) x integral of S_I(f) (T sinc(f T))^2 df, from 10 kHz to 100 GHz,

with I the held node's DC current and T the window. The weight is T^2 below 1/T, so the flicker noise above 10 kHz (the jitter band's lower end) counts in full, and the thermal noise is cut near 1/T. The bias block's noise reaches the ramp copy through vbn. The estimate takes the noise current at the edge for the whole window, which overstates it for an inverter whose current grows over the window.

## Results

All runs are on the schematic, `signoff sim signoff/bomrell.toml dtc --corner C --out build/sim_dtc_C` at commit 3fd4a62.

| Figure | tt | ss | ff |
|---|---|---|---|
| range_ps (row: at least 565) | 788.87 | 945.14 | 639.76 |
| lsb_ps (target under 0.5 at ss) | 0.3854 | 0.4617 | 0.3125 |
| inl_ps | +7.87 | +8.71 | +5.62 |
| dnl_lsb | +1.45 | +1.63 | +1.35 |
| zero_ps | 353.47 | 454.25 | 285.78 |
| noise_ps (target under 0.3) | 0.326 | 0.445 | 0.250 |
| of it the ramp, the comparator | 0.232, 0.211 | 0.280, 0.312 | 0.189, 0.155 |
| power_mw at code 2047 | 1.277 | 1.211 | 1.356 |
| repeat_ps | -0.02 | -0.06 | -0.09 |
| CPU minutes | 4.2 | 4.4 | 4.2 |

The full scale meets the row at every corner, with 13% to spare at ff, and the step stays under 0.5 ps at ss by 8%. The full scale spreads 1.48 times from ff to ss, of which the MIM corner (x1.1 at wcs, x0.9 at bcs) makes up 1.22 and the current and the comparator's threshold the rest.

The noise misses its target of 0.3 ps at tt and ss. The ramp's share is mostly the source's thermal noise, which falls only with more current and a larger bank at the same full scale, so with more power. The comparator's share is large at ss because the ramp is slowest there. In the loop this noise is low-passed like reference noise, so 0.45 ps an edge adds about 0.09 ps to the jitter (the budget of the fractional mode counts 0.06 ps for 0.3 ps).

The curve is monotonic at every corner. It bows upward by about 20 LSB in the middle because the comparator's delay grows less than in proportion to the ramp time as the ramp slows. At the ramp node itself the bow was 4.5 LSB in a design run at tt. The largest DNL sits at the thermometer carries, where a unit is 1.1 to 1.6 LSB heavier than the 255 LSB below it. Both are smooth or few enough for the piecewise-linear correction that the fractional mode's logic is to carry.

## In the loop

The DTC sits in the analog top between ref_clk and the TDC's start pin, with its code pins tied to vss (code 0) until the fractional mode drives them. The loop then locks with div_clk one DTC delay after ref_clk, and the TDC's thresholds straddle that point.

Two things must follow the DTC's delay for the loop to hold:

- The thresholds must be measured on the top's own edge, because the DTC's delay at code 0 depends on the edge at its input. The tdc bench and the loop bench's settling run drive ref_clk through the top's inv_2 and inv_4, with the logic's two inv_1 and 3 fF of wire on it.
- The divider's restart must land near the delayed edge. div_rst reaches the TSPC stages through an sg13g2_dlygate4sd2_1 and two sg13g2_inv_1, which hold the release back by about the DTC's delay, and the restart bench reads the first div_clk edge against the DTC's output.

The loop bench measures the DTC's delay on the settling run's reference path (fit_dtc_delay_ps) and places the ten cycles' reference that much earlier, so that the first div_clk edge meets the start edge. Its start-in-lock guard and its probe are judged against threshold 3. The model bench gives the loop model the thresholds less that delay, because the model's restart error is read against the same edge.

| Run | tt | ss | ff |
|---|---|---|---|
| tdc thresholds t0 to t7 (ps, against ref_clk) | 334.70 to 372.20 | 424.46 to 473.46 | 274.37 to 302.37 |
| tdc threshold 3 (ps) | 351.20 | 445.33 | 286.37 |
| tdc step_ps (row: at most 12) | 5.875 | 7.50 | 4.00 |
| tdc dtc_delay_ps | 352.18 | 452.15 | 285.01 |
| restart first_edge_ps over the eight phases (against the DTC's output) | -256 to +182 | +12 to +450 | -414 to +24 |
| restart first_edge_abs_ps (row: at most 500) | 255.87 | 449.69 | 413.53 |
| restart first_edge_ref_ps (against ref_clk) | 556.00 | 930.47 | 325.31 |

The tdc rows come from `signoff sim signoff/bomrell.toml tdc --corner C --samples 0 -j 1`, at commit 93d1c74 for tt and 3bfb4c0 for ss and ff (2.8, 3.3 and 2.8 CPU minutes at tt, ss and ff). The restart rows come from `signoff sim signoff/bomrell.toml restart --corner C` at commit 3502e19 (2.6, 2.6 and 2.8 CPU minutes). The tdc bench was not run with mismatch samples.

The loop bench at tt with the DTC in the top (`signoff sim signoff/bomrell.toml loop --corner tt --samples 0 -j 1`, commit 38e966d, 35.5 CPU minutes, 18 minutes of wall time on two threads) locked and met its rows:

| Figure | tt |
|---|---|
| fit_dtc_delay_ps, fit_drive_delay_ps | 352.2, 24.8 |
| lock_faults (sign faults, start out of lock, counts) | 0 (0, 0, 0) |
| settle_cycles, settle_start_error_ps | 80, 407.87 |
| cycles_probe_error_ps, cycles_step_ps, cycles_clearance_ps | 347.16, -11.00, 1.39 |
| correction_ratio | 0.972 |
| model_error_settling_pct, model_error_cycles_pct, replay_error_pct | 0.76, 7.90, 7.90 |
| power_mw | 30.45 |

The ten cycles read phase errors from 336.1 to 383.6 ps against ref_clk, around threshold 3 at 351.20 ps, with codes -5 to +9 and no comparison within 1 ps of a threshold. The settling run started 57 ps after threshold 3 against the 40 ps aimed at. The model starts from the run's own error at the enable, so the comparison does not depend on it. The loop bench was not run at ss or ff, and the model bench (lock time with the moved lock point) was not run.

A first trial on branch dtc (commits 17ecc8a to 8ae574a) placed the DTC the same way but measured the thresholds behind a single inv_2 and left the restart on ref_clk. Its loop bench at tt read one sign fault and its restart bench read 716 ps against the DTC's output (DTC design failures).

## Not covered

- Every edge starts from the operating point. repeat_ps checks one following edge at code 2047 only, and a code that changes from one edge to the next, as in the fractional mode, has not been run.
- The bank is not drawn. The MIM sides under 7 um lie below the kit model's stated range, as the DCO's fine unit does.
- No mismatch samples have been run. A thermometer unit's MIM and switch would set the DNL under mismatch.
- Supply noise and the coupling of the code lines into the ramp are not simulated.
