# Logic flow

bomrell_ctrl goes through the stock OpenROAD flow (ORFS in $FLOW_HOME) on the ihp-sg13g2 platform at 125 MHz. flow/flow.py reads the RTL list from rtl/rtl.mk, so new files in rtl/ join by themselves, and hands it to ORFS with Yosys's built-in read_slang. ORFS synthesises, places, builds the clock tree, routes and fills. The script then extracts the routed block's parasitics and times it with OpenSTA, one library corner at a time. It prints its figures as `name = number` and exits non-zero when any of them cannot be read.

ORFS works in the run's own folder: $SIGNOFF_DIR/orfs under signoff, build/flow/orfs otherwise. The folder is emptied at the start of every run, so no result of an earlier run is read. The platform's files are read where they lie.

## Running

| Command | Run folder |
|---|---|
| `make flow` | build/flow |
| `signoff sim signoff/bomrell.toml flow --out DIR` | DIR/spec/flow/tt |
| `signoff run signoff/bomrell.toml` | the flow bench, once (no_corners) |

The bench uses two OpenROAD threads (BOMRELL_THREADS, at most 2). Every tool it needs (make, Yosys, OpenROAD, OpenSTA) is on the machine, so .ci/run installs nothing for it. A dry run of ORFS with an empty HOME resolved every setting.

## Files

| File | Contents |
|---|---|
| flow/flow.py | the run, the readers of the route log and reports, the printed figures |
| flow/config.mk | the ORFS design configuration |
| flow/bomrell_ctrl.sdc | clocks, derates, loads, port budgets and the asynchronous paths |
| flow/make_tracks.tcl, flow/fastroute.tcl | routing tracks and global-route layer adjustment |
| flow/pre_route.tcl | filler placement before detailed routing |
| flow/extract.tcl | parasitics at three RC corners, antenna check, cell count and area |
| flow/sta.tcl | setup, the half-cycle path, hold and power at one library corner |

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs setup at the slow and hold at the fast library, with SLOW_LIB_FILES and FAST_LIB_FILES of the platform |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with some margin, because the routed parasitics differ from the flow's estimates |
| CORE_UTILIZATION, PLACE_DENSITY | 55%, 0.65 | a core of 327 um instead of the 364 um of 40%, which shortens the wires of the half-cycle path a little |
| MAKE_TRACKS | 0.48 um across, 0.42 um up on Metal1 to Metal5 | the platform's own tracks miss the cells' pin grid |
| FASTROUTE_TCL | layer adjustment 0.6 on Metal2, 0.5 on Metal3, 0.25 on Metal4 and Metal5 | Metal2 carries every pin access, and a lighter global route there cut the detailed router's first violations from 1560 to 1105 |
| CTS_ARGS | sg13g2_buf_4 only, no dummy loads, clusters of up to 8 sinks within 100 um, buffers 200 um apart | the Liberty fanout limit of 8 holds on the clock tree too, and the tree takes 0.74 mW instead of the 2.80 mW of the sg13g2_buf_16 tree |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells, placed before detailed routing so that the router's count covers them |
| TNS_END_PERCENT, SKIP_LAST_GASP | 0, 1 | repair follows the worst path only, see below |

The repair in ORFS sweeps every failing endpoint by default. While the half-cycle path misses by about 5 ns, that sweep took most of the flow's CPU time and did not move the worst slack, and the buffers it inserted overflowed the global route once. Repair of the worst path alone still closes the design once its worst slack is positive.

## Constraints

ref_clk is an 8.0 ns clock at its port. div_clk is timed at 7.0 ns, because it is counted through the whole band search and reaches 4.48 GHz / 32 at the top of the ff range. Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. Derates of 0.95 (early) and 1.05 (late) apply to cells and nets at every corner, so setup sees a late data path against an early capture clock and hold the reverse.

| Ports | Input or output budget (ns, max / min) | Driver or load |
|---|---|---|
| tdc_q[7:0] | 3.5 / 0 from the rising edge of ref_clk | sg13g2_inv_1 |
| reg_addr, reg_wdata, reg_we | 1.6 / 0 | sg13g2_buf_2 |
| rst_n, duty_hi | asynchronous, at most 8.0 ns to the first register, no hold check | sg13g2_buf_2 |
| coarse[5:0], fine[31:0], div_rst | 1.6 / 0 | 50 fF of wire across the DCO core |
| other outputs | 1.6 / 0 | 10 fF |

tdc_q settles 3.5 ns after the reference edge and is captured on the falling edge. The div_clk count crosses into ref_clk in Gray code through two flops, so the crossing has a bound of 7.0 ns on the data path and no hold check. Every path from the capture register on the falling edge to the fine register is the half-cycle path of the design review's item R7, which sta.tcl reports on its own.

## Timing and power

flow/extract.tcl reads the final database and extracts it with the platform's OpenRCX rules. These rules hold a single corner, so the slow corner scales resistance and capacitance by 1.11 and the fast corner by 0.89. It also runs check_antennas. flow/sta.tcl then loads one Liberty file at a time with the routed netlist, the SDC above, propagated clocks and that corner's SPEF:

| Library | RC | Figures |
|---|---|---|
| slow, 1.08 V, 125 °C | 1.11 | setup_slack_ns (every group, recovery included), half_cycle_slack_ns |
| fast, 1.32 V, -40 °C | 0.89 | hold_slack_ns (removal included) |
| typical, 1.20 V, 25 °C | 1.0 | power_mw |

A timing run whose SPEF leaves any driver unannotated fails. The half-cycle figure must come from the 24 capture registers (three copies of tdc_q) to the 32 fine registers, or the run fails.

Power is OpenSTA's vectorless estimate with every data net at 0.2 transitions a ref_clk cycle and the clocks at their own rate. In lock the registers average about 0.1. The LFSR and the modulator's accumulator toggle half the time, the counters' low bits and the integrator's fraction less, and the registers, the search and the sequencer not at all. We doubled that for the combinational nets and their glitches.

violations is the detailed router's final count (its log and its DRC report must agree) plus the nets and pins that break the antenna rule. cells and cell_area_um2 leave out the fillers, and area_um2 is the block's outline.

## Results

Every figure below comes from the bench run `BOMRELL_THREADS=2 signoff sim signoff/bomrell.toml flow --out build/flow/power2` at commit ebb5733. The timing and power figures are from the routed layout with its extracted parasitics.

| Figure | Value | Limit | Result |
|---|---|---|---|
| violations (route DRC, antenna nets and pins) | 0 (0, 0, 0) | 0 | met |
| setup_slack_ns, slow | -4.804 | >= 0 | missed |
| half_cycle_slack_ns, slow | -4.804 | | the worst setup path |
| hold_slack_ns, fast | 0.098 | >= 0 | met |
| power_mw, typical | 5.491 | <= 5 | missed |
| cells (fillers left out) | 4893 | | |
| cell_area_um2 | 63295 | | |
| area_um2 (outline, 363.6 um square) | 132201 | | |

| Power group (typical) | mW |
|---|---|
| registers | 3.166 |
| combinational | 1.586 |
| clock tree (64 sg13g2_buf_4) | 0.739 |

The run took 10.1 CPU minutes and 5.8 minutes of wall time, of which detailed routing took 6.8 CPU minutes. Setup misses on the half-cycle path alone. Power misses because the registers' clock pins and the data logic at 0.2 transitions a cycle already take 4.75 mW. Both are open items in the flow's failure notes.

## Not run

- LVS: the flow's `make lvs` fails as installed, so it is not part of the script. The netlist that the router saw is the one that was timed.
- KLayout DRC on the streamed GDS (`make drc` of ORFS) is not run. The route count comes from OpenROAD's own router.
- The IR-drop analysis of the final report runs inside ORFS, but its figures are not read.
- No gate-level simulation of the routed netlist was run.
