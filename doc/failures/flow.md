# Logic flow failures

## Half-cycle path at the slow corner

Every run so far misses setup at the slow library by about 5 ns, always on the half-cycle path from the TDC capture register (falling edge of ref_clk) to the fine register. In the first run (build/flow/try1, 40% utilisation) the flow's repair after clock tree synthesis left -4.89 ns on fine[23], and the path had 37 gates after the capture register's clock-to-output. The logic from the capture register's output to the fine register's input took 8.06 ns against about 3.3 ns that the half period leaves after clock uncertainty, setup time and the register's own delay. The gate netlist alone (no wires, slow library, 5% derates) already reads -4.79 ns. The bench run at commit efa3f3b (build/flow/sim, 55% utilisation) read -5.042 ns on the same path after routing.

The cause is in the logic. The decode, the P+I sum with its clamp, the modulator's three-input rounding sum, the count with its clamp and the thermometer decode sit in series in the half period, and synthesis keeps the sums as wide signed arithmetic. The repair in the flow sizes gates and buffers nets, which recovered about 0.6 ns and no more. The fix must come from the logic: a shorter half-cycle path (for example precomputed P terms for the eight possible codes, narrower sums, or a carry-save rounding sum) or a change of the capture edge with the latency that the model would then have to take. No setting of the flow closes 5 ns, so setup_slack stays open with the figure of the last run.

We also tried ORFS's swap of arithmetic operators (SWAP_ARITH_OPERATORS = 1) in a scratch run of synthesis. It stops in synthesis unless OPENROAD_HIERARCHICAL is set as well, and it was not pursued further.

The flow's figure and its repair see only the worst path, and paths of a full cycle into the fine register miss as well. In the repeat of the run of ebb5733 at commit a8a52b0 (build/flow/base) the worst of them ran from coarse[1] with -0.733 ns at the slow library, and from the sequencer's state register with -0.477 ns. With the clock gates (bench run at commit 9c4aafe, build/flow/gating2) the worst runs from the sequencer's state register with -0.976 ns, then from coarse_handover (-0.896), coarse[1] (-0.840), the register block (-0.818), lock_detect (-0.793) and the integrator (-0.749). Paths from the free clock lost 0.1 to 0.36 ns with the new placement, and the gated registers launch up to 0.3 ns later than the ungated ones. All of them pass through the P+I sum, the modulator and the thermometer decode into fine[31:0], so the restructuring of that logic must close them together with the half-cycle path.

In attempt 2 we restructured the logic. The filter and the modulator work out their next state for each of the nine possible codes from registers, in the full cycle, and the ones count of the capture register only picks one (Loop logic). The arithmetic is unchanged, and the RTL still equals the loop model cycle for cycle. With a binary pick (bench run at commit e58fc2d, build/flow/pick1, 55% utilisation, timed by hand with OpenSTA on its database after the clock tree with placement parasitics) the half-cycle path fell to about -1.05 ns, the lock detector's count and share registers read -1.7 ns on the same path, and detailed routing took 43 CPU minutes and then stopped on an antenna diode among the fillers. We then judged the lock detector's counts on its registers for each outcome, folded the handover shift into each candidate's constant and picked every candidate from the ones counts of the two halves of the capture. The bench run at commit c950a85 with 45% utilisation (build/flow/pick3) read -1.287 ns of setup and -1.056 ns on the half-cycle path. Both were the pick's fanout: one capture bit drove every candidate of the fine count, the integrator and the modulator state, and the repair had built a chain of 13 sg13g2_buf_1 on it.

In attempt 3 (commit 6f4b931, build/flow/pick4) the capture is kept in three copies for the code, the count's pick and the state's pick, and the word's clamp is decided beside the modulator's sums instead of ahead of them. The half-cycle path read -0.179 ns. The worst path was then dbg_code at -0.807 ns, decoded from the falling edge's capture into an output budget of 1.6 ns, which also kept the flow's repair, limited to the worst path, away from the fine register. The debug outputs now have the whole period (Logic flow, Constraints).

With the clock gates merged and the debug outputs timed to the next rising edge (bench run at commit 9cf87e0, build/flow/pick5) setup reads -0.142 ns and the half-cycle path -0.065 ns. The worst path is now a full cycle from the gain-select register, which runs on a gated clock and launches late, through the candidates' gains into fine[4].

The restructuring costs logic. The cells grew from 4893 to 9902, and power at the same activity from 5.491 to 8.124 mW, of which the combinational part grew from 1.59 to about 4.1 mW. The flow bench took 57 CPU minutes instead of 10. A cheaper form of the candidates is the next step for power: only the fine count needs all nine before the edge, and it can be read from one shared sum of the integrator, the accumulator and the dither plus a small constant for each code, while the integrator and the modulator state are rebuilt from the picked code in the next cycle.

Fix: the capture moved to the rising edge after the comparison, so the path from the capture to the fine register has a whole cycle and the loop two cycles of latency, which the model takes from the RTL. The nine candidates and the extra copies were dropped, and the modulator's count now waits on one adder after the code. The bench run at commit 3d63347 with ABC_AREA (build/flow/whole3) read 0.336 ns of setup, 0.527 ns on the fine path and 4.486 mW, and setup_slack and logic_power were closed (Logic flow, Results).

## Global route congestion

The first run stopped in global routing with GRT-0116, one vertical overflow of 3 tracks (capacity 20, usage 23) near the right edge of the core. The timing repair after global routing had inserted 111 buffers and sized up 130 gates on the failing half-cycle paths, and the incremental route could not place their nets. The run used a layer adjustment of 0.3 and a placement density of 0.60. We lowered the adjustment to 0.25 and, in the later runs, limited the repair to the worst path (TNS_END_PERCENT = 0), which inserts far fewer buffers while the worst slack is negative. The next run routed globally without overflow.

## Detailed routing time

At 40% utilisation (build/flow/try3) the detailed router's first iteration took 9.8 CPU minutes and left 1520 violations, most of them Metal2 shorts and spacing. The core was 363 um square for about 4,800 cells and the router carried 129 mm of wire, so we stopped that run and raised the utilisation to 55% with a placement density of 0.65. The first iteration was no faster. In the bench run at commit 7f06596 (build/flow/sim1) it left 1484 violations, the router needed five iterations to reach zero, and it took 32.4 of the run's 44.7 CPU minutes (26.3 minutes of wall time on two threads). The Metal2 violations of the early iterations point at the track grid or at pin access rather than at congestion, since Metal4 and Metal5 carry under 5 mm of wire. The track grid is not the cause. The tracks of flow/make_tracks.tcl follow the LEF pitches (0.48 um on the vertical layers, 0.42 um on the horizontal ones), the rows start on both grids, and 271 of the library's 282 signal pins have an on-grid via point.

Two changes brought the time down. The first is the new clock tree (see Logic power). With it and the old global route, the router went from 1560 violations through 679, 616 and 6 to zero in 10.6 CPU minutes (scratch run on two threads). The global route had put almost every wire on Metal2 and Metal3 (31% and 26% of their capacity, under 1% on Metal4 and Metal5). We raised the layer adjustment to 0.6 on Metal2 and 0.5 on Metal3, which moved the long vertical runs to Metal4 with no overflow. The first iteration then left 1105 violations (1105, 345, 322, 5, 0), and the router took 7.0 CPU minutes. In the bench run at commit ebb5733 (build/flow/power2) detailed routing took 6.8 CPU minutes and the whole run 10.1 CPU minutes and 5.8 minutes of wall time, with no route or antenna violation.

## Logic power

The same run read 7.62 mW at the typical library with 0.2 transitions a cycle on every data net, against the specification's 5 mW. The clock tree took 2.80 mW and the registers 3.19 mW, most of it the internal power of their clock pins, so the two pass 5 mW with no data activity at all. The tree is built from sg13g2_buf_16 throughout and carries 46 dummy loads (clkload0 to clkload45) for balance. Smaller clock buffers (CTS_BUF_LIST) and clock gating of the registers that are idle in lock (band search, sequencer counters, register block) are the next attempts. logic_power stays open.

In attempt 2 we compared clock trees after CTS in scratch runs, with placement parasitics and the same activity:

| Tree | Buffers | Clock tree (mW) | Total (mW) | Clock pin slew, slow (ns) |
|---|---|---|---|---|
| sg13g2_buf_16, dummy loads (as before) | 99 | 2.84 | 7.66 | 0.057 |
| sg13g2_buf_8, dummy loads | 99 | 1.69 | 6.51 | |
| sg13g2_buf_4, dummy loads | 99 | 1.07 | 5.87 | |
| sg13g2_buf_4, no dummy loads | 99 | 0.96 | 5.76 | |
| sg13g2_buf_4, no dummy loads, 100 um clusters, 200 um spacing | 64 | 0.78 | 5.56 | 0.112 |
| sg13g2_buf_2, same clusters | 64 | 0.63 | 5.41 | 0.174 |

We kept sg13g2_buf_4 with the larger clusters, because sg13g2_buf_2 gains 0.15 mW for a clock slew of 0.17 ns and a longer insertion delay. The bench run at commit ebb5733 (build/flow/power2) read 5.491 mW: registers 3.166, combinational 1.586 and clock tree 0.739. Setup stayed at -4.804 ns on the half-cycle path and hold at 0.098 ns. The registers and the data logic alone take 4.75 mW, so no clock tree reaches 5 mW, and gating of the idle registers is the remaining step.

In attempt 3 we gated the clocks of the registers that hold still in lock with six sg13g2_lgcp_1 (Logic flow, Clock gates): the band search, the sequencer, the register block, the handover counts and the duty-cycle trim, 169 flip-flops in all. The band search's preset had taken a 40-bit product of the 13-bit count error, about 540 of the 3154 generic cells of the design. Its product is now taken of the error limited to one count past the reach of the preset clamp, which gives the same preset and failure flag for every count, as an assertion over all errors checks. The bench run at commit 9c4aafe (build/flow/gating2) read 4.835 mW: registers 2.686, combinational 1.385 and clock tree 0.764, with the six gates. logic_power was met there with 0.165 mW to spare. The figure still charges every enable with a duty of one half, while in lock the gated clocks stop. Merged with the nine candidates of the fine path (bench run at commit 9cf87e0, build/flow/pick5) the block reads 7.421 mW: registers 2.828, combinational 3.705 and clock tree 0.889. logic_power is open again, and the cheaper candidates below are its next step.

The whole-cycle fine path closed logic_power at 4.711 mW with the speed script and 4.486 mW with ABC's area script (see the half-cycle path's fix above).

## Gated clocks in the power estimate

A first look at the gates in OpenSTA (a scratch netlist of one gate and two sg13g2_dfrbp_1) gave the gated flip-flop exactly the power of the ungated one, and the gate's own power on top. sta.tcl had set the data activity with set_power_activity -global, and OpenSTA then propagates no activity at all, so every clock pin, behind a gate or not, reads the full clock rate. sta.tcl now sets the global activity only to list the data pins, clears it, and gives each of them the same activity and a duty of one half. OpenSTA's clock-gate model then puts 1.11 transitions a ref_clk cycle behind every gate of the block, and in the scratch netlist the gated flip-flop fell from 6.96 to 4.57 uW. On the ungated netlist of the repeat run at commit a8a52b0 the new way reads 5.4909 mW, exactly the earlier figure in every group.

We also found that OpenSTA 3.1 divides -activity by the shortest clock period and ignores -clock, so the data nets run at 0.2 transitions per 7.0 ns of div_clk rather than per ref_clk cycle. This errs high by 14% on the data nets and is kept.

## Antenna diode among the fillers

The first bench run with the gates (build/flow/gating1, commit 99fafb3) routed without violations and then stopped in ORFS's antenna repair after detailed routing with DPL-0036. The repair had found one net over the antenna ratio and could not place its diode, because pre_route.tcl places the fillers before detailed routing and the legaliser finds no free site among them. Earlier runs had met the antenna rule after routing and never reached this step. The flow now skips ORFS's repair (SKIP_ANTENNA_REPAIR_POST_DRT = 1), and post_route.tcl repeats it with the fillers taken out while repair_antennas places its diodes and put back before the router runs again. In the bench run at commit 9c4aafe it placed one diode, and the router went from 8 violations to zero.

## Unannotated dummy loads

The first bench run (build/flow/sim1) routed cleanly and then stopped at the slow corner, because 46 drivers had no parasitics. They were all outputs of the clock tree's dummy loads, which are left open on purpose and have no net to extract. The script now lists the unannotated drivers and fails on any other than a clkload output. The timing figures of that run were read again with the corrected script from the same routed database.
