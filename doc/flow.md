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
| flow/post_route.tcl | antenna repair after detailed routing, with the fillers taken out |
| flow/extract.tcl | parasitics at three RC corners, antenna check, cell count and area |
| flow/sta.tcl | setup, the half-cycle path, hold, power and the count of clock gates at one library corner |

## Settings

| Setting | Value | Reason |
|---|---|---|
| VERILOG_DEFINES | -D SG13G2 | the clock gates are built from sg13g2_lgcp_1 only with it (see Clock gates) |
| CORNERS | slow fast | the flow repairs setup at the slow and hold at the fast library, with SLOW_LIB_FILES and FAST_LIB_FILES of the platform |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with some margin, because the routed parasitics differ from the flow's estimates |
| CORE_UTILIZATION, PLACE_DENSITY | 45%, 0.65 | the nine candidates of the fine path doubled the cells; detailed routing took 43 CPU minutes at 55% (bench run at commit e58fc2d) and 38 and 32 at 45% (commits c950a85 and 9cf87e0), on a loaded machine each time |
| MAKE_TRACKS | 0.48 um across, 0.42 um up on Metal1 to Metal5 | the platform's own tracks miss the cells' pin grid |
| FASTROUTE_TCL | layer adjustment 0.6 on Metal2, 0.5 on Metal3, 0.25 on Metal4 and Metal5 | Metal2 carries every pin access, and a lighter global route there cut the detailed router's first violations from 1560 to 1105 |
| CTS_ARGS | sg13g2_buf_4 only, no dummy loads, clusters of up to 8 sinks within 100 um, buffers 200 um apart | the Liberty fanout limit of 8 holds on the clock tree too, and the tree takes 0.74 mW instead of the 2.80 mW of the sg13g2_buf_16 tree |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells, placed before detailed routing so that the router's count covers them |
| SKIP_ANTENNA_REPAIR_POST_DRT, POST_DETAIL_ROUTE_TCL | 1, flow/post_route.tcl | the flow's own repair after detailed routing cannot legalise a diode among the fillers, so post_route.tcl takes them out while it places its diodes and routes again |
| TNS_END_PERCENT, SKIP_LAST_GASP | 0, 1 | repair follows the worst path only, see below |

The repair in ORFS sweeps every failing endpoint by default. While the half-cycle path missed by about 5 ns, that sweep took most of the flow's CPU time and did not move the worst slack, and the buffers it inserted overflowed the global route once. Repair of the worst path alone still closes the design once its worst slack is positive.

## Constraints

ref_clk is an 8.0 ns clock at its port. div_clk is timed at 7.0 ns, because it is counted through the whole band search and reaches 4.48 GHz / 32 at the top of the ff range. Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. Derates of 0.95 (early) and 1.05 (late) apply to cells and nets at every corner, so setup sees a late data path against an early capture clock and hold the reverse.

| Ports | Input or output budget (ns, max / min) | Driver or load |
|---|---|---|
| tdc_q[7:0] | 3.5 / 0 from the rising edge of ref_clk | sg13g2_inv_1 |
| reg_addr, reg_wdata, reg_we | 1.6 / 0 | sg13g2_buf_2 |
| rst_n, duty_hi | asynchronous, at most 8.0 ns to the first register, no hold check | sg13g2_buf_2 |
| coarse[5:0], fine[31:0], div_rst | 1.6 / 0 | 50 fF of wire across the DCO core |
| dbg_* | 0 / 0 | 10 fF |
| other outputs | 1.6 / 0 | 10 fF |

tdc_q settles 3.5 ns after the reference edge and is captured on the falling edge. The div_clk count crosses into ref_clk in Gray code through two flops, so the crossing has a bound of 7.0 ns on the data path and no hold check. Every path from the capture registers on the falling edge to the fine register is the half-cycle path of the design review's item R7, which sta.tcl reports on its own. The capture is kept in three copies of 8 flops (Loop logic), so the half-cycle figure runs from 24 registers.

The debug outputs are not pins of the IP. They feed the testbenches, and on a test chip a register beside the block, so they get the whole period to the next rising edge. With the 1.6 ns budget of the other outputs, dbg_code, which is decoded from the capture register on the falling edge, missed by 0.81 ns at commit 6f4b931 and hid every other path from the flow's repair.

## Clock gates

Six integrated clock gates (sg13g2_lgcp_1, a latch that is open while the clock is low, and an AND) stop the clock of the registers that hold still in lock. Each gate sits in the module whose registers it gates and takes its enable from that module's own state and inputs, so the top is unchanged. The gated registers keep their full next-state logic. An enable that opens too often therefore costs power only. One that closes on an edge where a register would change is caught in simulation, because each module asserts on the free clock that the next state of its gated registers equals their state whenever the gate is closed.

| Module | Gate | Registers | Flip-flops | Gate open |
|---|---|---|---|---|
| band_search | u_search_gate | every register of the search | 71 | from the start pulse to the edge after done |
| sequencer | u_state_gate | state, timer, failure count, manual, start, div_rst | 24 | always, except in Track with lock, no loss and a cleared failure count, and in Failed, unless a restart strobe comes |
| regs | u_regs_gate | the written registers, restart strobe, loss flag | 29 | at a write, at the end of the restart strobe and at a loss |
| coarse_handover | u_handover_gate | last direction, hold count, re-arm count and block | 15 | at a step, while the hold counts or the re-arm blocks, and to clear the last direction out of track |
| dcc_trim | u_decision_gate | state, trial bit, code, votes, limit flag, waiting decision, pin register | 23 | during the search, at the votes and the refresh, on leaving lock, and while the pin register differs from its input |
| dcc_trim | u_timer_gate | refresh timer, bits 11 to 3 | 9 | on the carry out of bits 2 to 0, at a decision or a refresh, and on leaving lock |

Every enable is also open while the module's reset is asserted. The registers reset asynchronously, but a simulation that starts with the reset already low sees no reset edge and resets them at their first clock edge, which a closed gate would withhold.

The lock detector, the filter, the modulator, the capture, fine and coarse registers, the reset synchroniser, the div_clk count with its synchroniser, the duty_hi synchroniser and the low bits of the trim timer stay on the free clock: 212 flip-flops on ref_clk and 23 on div_clk.

rtl/clock_gate.sv holds the simulation model (a latch and an AND) for Icarus and the d_cosim build. Under SYNTHESIS it instantiates sg13g2_lgcp_1 when SG13G2 is defined, which flow/config.mk does. Without SG13G2, as in `make rtl-synth`, the clock passes straight through, which has the same function because the registers keep their hold logic. flow.py fails a run whose netlist holds no clock gate. The platform lists sg13g2_lgcp_1 among its DONT_USE_CELLS, which keeps the resizer from choosing it and leaves the instances from the RTL alone.

The kit's Liberty gives the cell setup and hold checks of GATE against the rising edge of CLK and passes the clock from CLK to GCLK. The enables are therefore timed like any register input at both corners, and the registers behind the gates are clocked. TritonCTS takes the six gates as sinks of a tree of their own from the clock root, builds an H-tree of sg13g2_buf_4 behind each gate and balances the latencies with delay buffers. It does not cluster the sinks behind a gate, so these trees need more buffers a sink than the free clock's.

## Timing and power

flow/extract.tcl reads the final database and extracts it with the platform's OpenRCX rules. These rules hold a single corner, so the slow corner scales resistance and capacitance by 1.11 and the fast corner by 0.89. It also runs check_antennas. flow/sta.tcl then loads one Liberty file at a time with the routed netlist, the SDC above, propagated clocks and that corner's SPEF:

| Library | RC | Figures |
|---|---|---|
| slow, 1.08 V, 125 °C | 1.11 | setup_slack_ns (every group, recovery included), half_cycle_slack_ns |
| fast, 1.32 V, -40 °C | 0.89 | hold_slack_ns (removal included) |
| typical, 1.20 V, 25 °C | 1.0 | power_mw |

A timing run whose SPEF leaves any driver unannotated fails. The half-cycle figure must come from the 24 capture registers (three copies of tdc_q) to the 32 fine registers, or the run fails.

Power is OpenSTA's vectorless estimate with every data net at 0.2 transitions a ref_clk cycle and a duty of 0.5, and the clocks at their own rate. A gated clock takes the activity of OpenSTA's clock-gate model, which is the clock's transitions times the enable's duty plus the enable's transitions times the clock's duty. That comes to 1.11 transitions a ref_clk cycle and a duty of 0.25 behind every gate. In lock the enables are low and the gated clocks stand still, so the estimate credits the gates with less than half of what they save.

OpenSTA skips the propagation of activities while a global activity is set, and every pin behind a gate then reads the full clock rate. sta.tcl therefore sets the global activity only to find the data pins, clears it, and gives each data pin and input port the same activity. On the ungated netlist both ways give the same figure to the report's last digit in every group (5.4909 mW from the routed run at commit a8a52b0, build/flow/base, which repeated the run of ebb5733). OpenSTA 3.1 divides the activity by the shortest clock period whatever its -clock option names, so every data net is in fact at 0.2 transitions per 7.0 ns period of div_clk, or 0.229 a ref_clk cycle. We keep that, as it errs high.

In lock the registers average about 0.1. The LFSR and the modulator's accumulator toggle half the time, the counters' low bits and the integrator's fraction less, and the registers, the search and the sequencer not at all. We doubled that for the combinational nets and their glitches.

violations is the detailed router's final count (its log and its DRC report must agree) plus the nets and pins that break the antenna rule. cells and cell_area_um2 leave out the fillers, and area_um2 is the block's outline.

## Results

The bench run `BOMRELL_THREADS=2 signoff sim signoff/bomrell.toml flow --out build/flow/pick5` at commit 9cf87e0 holds the clock gates and the nine candidates of the fine path. Its timing and power figures are from the routed layout with its extracted parasitics.

| Figure | Value | Limit | Result |
|---|---|---|---|
| violations (route DRC, antenna nets and pins) | 0 (0, 0, 0) | 0 | met |
| setup_slack_ns, slow | -0.142 | >= 0 | missed, on a full-cycle path into fine[4] |
| half_cycle_slack_ns, slow | -0.065 | | |
| hold_slack_ns, fast | 0.099 | >= 0 | met |
| power_mw, typical | 7.421 (registers 2.828, combinational 3.705, clock tree 0.889) | <= 5 | missed |
| clock_gates | 6 | | |
| cells (fillers left out) | 9656 | | |
| cell_area_um2 | 109840 | | |
| area_um2 (outline) | 274930 | | |

The run took 56.9 CPU minutes and 31.1 minutes of wall time, most of it in detailed routing, while other jobs loaded the machine. The results below are those of the clock gates alone, on the earlier fine path.

### Clock gates on the earlier fine path

Every figure below comes from the bench run `BOMRELL_THREADS=2 signoff sim signoff/bomrell.toml flow --out build/flow/gating2` at commit 9c4aafe, with the clock gates of the section above. The timing and power figures are from the routed layout with its extracted parasitics. The run before the gates is the repeat of the run of ebb5733 at commit a8a52b0 (build/flow/base), which read the same figures as that run.

| Figure | Value | Before the gates | Limit | Result |
|---|---|---|---|---|
| violations (route DRC, antenna nets and pins) | 0 (0, 0, 0) | 0 (0, 0, 0) | 0 | met |
| setup_slack_ns, slow | -4.533 | -4.804 | >= 0 | missed |
| half_cycle_slack_ns, slow | -4.533 | -4.804 | | the worst setup path |
| hold_slack_ns, fast | 0.101 | 0.098 | >= 0 | met |
| power_mw, typical | 4.835 | 5.491 | <= 5 | met |
| clock_gates | 6 | 0 | | |
| cells (fillers left out) | 4339 | 4893 | | |
| cell_area_um2 | 58164 | 63295 | | |
| area_um2 (outline, 344.6 um square) | 118773 | 132201 | | |

| Power group (typical) | mW | Before the gates (mW) |
|---|---|---|
| registers | 2.686 | 3.166 |
| combinational | 1.385 | 1.586 |
| clock tree | 0.764 | 0.739 |
| total | 4.835 | 5.491 |

The registers lost 0.48 mW on the clock pins of the 169 gated flip-flops. The data logic lost 0.20 mW, most of it in the band search's preset, whose product is now taken of the error limited to one count past the reach of the preset clamp, with the same result for every count. The clock tree grew from 64 to 92 sg13g2_buf_4, with two delay buffers and the six gates. The trees behind the gates hold 44 buffers for their 169 sinks, against 43 for the 212 sinks of ref_clk, and run at the gated rate.

The slowest enable reaches its gate with 4.89 ns of setup slack at the slow library, and the least hold slack at a gate is 0.12 ns at the fast library. The clock pins see at most 0.100 ns of slew at the slow library. The ref_clk latency spans 0.82 to 1.13 ns at the slow library, against 0.57 to 0.92 ns before the gates, with about the same skew. Setup still misses on the half-cycle path alone as far as the figure goes, but paths of a full cycle into the fine register miss too (see the flow's failure notes).

The router went from 1051 violations to zero in five iterations, and the antenna check then found one net. post_route.tcl placed a diode and routed again (8 violations, then zero). The run took 30.1 CPU minutes and 16.3 minutes of wall time, of which detailed routing took 14.2 CPU minutes and the antenna pass 2.5 more. Other jobs were loading the machine, and the repeat of the run of ebb5733 took 24.9 CPU minutes there, against 10.1 in its own run.

## Not run

- LVS: the flow's `make lvs` fails as installed, so it is not part of the script. The netlist that the router saw is the one that was timed.
- KLayout DRC on the streamed GDS (`make drc` of ORFS) is not run. The route count comes from OpenROAD's own router.
- The IR-drop analysis of the final report runs inside ORFS, but its figures are not read.
- No gate-level simulation of the routed netlist was run. The assertions behind the clock gates run in the RTL simulations only.
