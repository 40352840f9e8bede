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
| flow/sta.tcl | setup, the fine path, hold, power and the count of clock gates at one library corner |

## Settings

| Setting | Value | Reason |
|---|---|---|
| VERILOG_DEFINES | -D SG13G2 | the clock gates are built from sg13g2_lgcp_1 only with it (see Clock gates) |
| ABC_AREA | 1 | ABC maps for area. At commit 3d63347 the default speed script gave 4372 cells and 4.929 mW (build/flow/whole2), and the area script 3765 cells and 4.486 mW with 0.336 ns of setup slack (build/flow/whole3) |
| CORNERS | slow fast | the flow repairs setup at the slow and hold at the fast library, with SLOW_LIB_FILES and FAST_LIB_FILES of the platform |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with some margin, because the routed parasitics differ from the flow's estimates |
| CORE_UTILIZATION, PLACE_DENSITY | 55%, 0.65 | about 3,800 cells route at 55% without a violation in a few CPU minutes of detailed routing, in an outline of about 105,000 um2 (see Results). The nine-candidate fine path, with twice the cells, took 43 CPU minutes of detailed routing at 55% and was routed at 45% in 274,930 um2 |
| MAKE_TRACKS | 0.48 um across, 0.42 um up on Metal1 to Metal5 | the platform's own tracks miss the cells' pin grid |
| FASTROUTE_TCL | layer adjustment 0.6 on Metal2, 0.5 on Metal3, 0.25 on Metal4 and Metal5 | Metal2 carries every pin access, and a lighter global route there cut the detailed router's first violations from 1560 to 1105 |
| CTS_ARGS | sg13g2_buf_4 only, no dummy loads, clusters of up to 8 sinks within 100 um, buffers 200 um apart | the Liberty fanout limit of 8 holds on the clock tree too, and the tree takes 0.74 mW instead of the 2.80 mW of the sg13g2_buf_16 tree |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells, placed before detailed routing so that the router's count covers them |
| SKIP_ANTENNA_REPAIR_POST_DRT, POST_DETAIL_ROUTE_TCL | 1, flow/post_route.tcl | the flow's own repair after detailed routing cannot legalise a diode among the fillers, so post_route.tcl takes them out while it places its diodes and routes again |
| TNS_END_PERCENT, SKIP_LAST_GASP | 0, 1 | repair follows the worst path only, see below |

The repair in ORFS sweeps every failing endpoint by default. On an earlier form of the fine path, which missed by about 5 ns, that sweep took most of the flow's CPU time without moving the worst slack, and its buffers overflowed the global route once. Repair of the worst path alone is enough while the misses are small. In the run of the Results section it met the 7 endpoints that failed after the clock tree (worst -0.056 ns) with one buffer and one pin swap.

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

tdc_q settles 3.5 ns after the reference edge and is captured at the next rising edge by the 8 flops of tdc_capture_q. Every register of the block is on the rising edge. The fine path runs from the capture through the decode, the filter, the modulator and the thermometer decode to the 32 fine registers in one period, and sta.tcl reports it on its own.

The minimum input delay of 0 on tdc_q makes hold at the capture a real check, because the clock reaches the capture registers about 1 ns after the port. The flow's hold repair covers it with delay cells on tdc_q (see Results).

The div_clk count crosses into ref_clk in Gray code through two flops, so the crossing has a bound of 7.0 ns on the data path and no hold check.

The debug outputs are not pins of the IP. They feed the testbenches, and on a test chip a register beside the block, so they get the whole period to the next rising edge.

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

The lock detector, the filter, the modulator, the capture, fine and coarse registers, the reset synchroniser, the div_clk count with its synchroniser, the duty_hi synchroniser and the low bits of the trim timer stay on the free clock: 215 flip-flops on ref_clk and 23 on div_clk (409 in all by `make rtl-synth` at commit 3d63347, less the 171 behind the gates).

rtl/clock_gate.sv holds the simulation model (a latch and an AND) for Icarus and the d_cosim build. Under SYNTHESIS it instantiates sg13g2_lgcp_1 when SG13G2 is defined, which flow/config.mk does. Without SG13G2, as in `make rtl-synth`, the clock passes straight through, which has the same function because the registers keep their hold logic. flow.py fails a run whose netlist holds no clock gate. The platform lists sg13g2_lgcp_1 among its DONT_USE_CELLS, which keeps the resizer from choosing it and leaves the instances from the RTL alone.

The kit's Liberty gives the cell setup and hold checks of GATE against the rising edge of CLK and passes the clock from CLK to GCLK. The enables are therefore timed like any register input at both corners, and the registers behind the gates are clocked. TritonCTS takes the six gates as sinks of a tree of their own from the clock root, builds an H-tree of sg13g2_buf_4 behind each gate and balances the latencies with delay buffers. It does not cluster the sinks behind a gate, so these trees need more buffers a sink than the free clock's.

## Timing and power

flow/extract.tcl reads the final database and extracts it with the platform's OpenRCX rules. These rules hold a single corner, so the slow corner scales resistance and capacitance by 1.11 and the fast corner by 0.89. It also runs check_antennas. flow/sta.tcl then loads one Liberty file at a time with the routed netlist, the SDC above, propagated clocks and that corner's SPEF:

| Library | RC | Figures |
|---|---|---|
| slow, 1.08 V, 125 °C | 1.11 | setup_slack_ns (every group, recovery included), fine_path_slack_ns |
| fast, 1.32 V, -40 °C | 0.89 | hold_slack_ns (removal included) |
| typical, 1.20 V, 25 °C | 1.0 | power_mw |

A timing run whose SPEF leaves any driver unannotated fails. The fine path figure must run from all 8 capture registers (tdc_capture_q on the rising edge of ref_clk) to all 32 fine registers, or the run fails. sta.tcl counts the capture registers in the fanin of the fine registers and the fine registers in the fanout of the capture, so a capture register that is renamed, moved to the other edge or cut off from the fine code fails the run too.

Power is OpenSTA's vectorless estimate with every data net at 0.2 transitions a ref_clk cycle and a duty of 0.5, and the clocks at their own rate. A gated clock takes the activity of OpenSTA's clock-gate model, which is the clock's transitions times the enable's duty plus the enable's transitions times the clock's duty. That comes to 1.11 transitions a ref_clk cycle and a duty of 0.25 behind every gate. In lock the enables are low and the gated clocks stand still, so the estimate credits the gates with less than half of what they save.

OpenSTA skips the propagation of activities while a global activity is set, and every pin behind a gate then reads the full clock rate. sta.tcl therefore sets the global activity only to find the data pins, clears it, and gives each data pin and input port the same activity. On the ungated netlist both ways give the same figure to the report's last digit in every group (5.4909 mW from the routed run at commit a8a52b0, build/flow/base, which repeated the run of ebb5733). OpenSTA 3.1 divides the activity by the shortest clock period whatever its -clock option names, so every data net is in fact at 0.2 transitions per 7.0 ns period of div_clk, or 0.229 a ref_clk cycle. We keep that, as it errs high.

In lock the registers average about 0.1. The LFSR and the modulator's accumulator toggle half the time, the counters' low bits and the integrator's fraction less, and the registers, the search and the sequencer not at all. We doubled that for the combinational nets and their glitches.

violations is the detailed router's final count (its log and its DRC report must agree) plus the nets and pins that break the antenna rule. cells and cell_area_um2 leave out the fillers, and area_um2 is the block's outline.

## Results

The bench run `BOMRELL_THREADS=2 signoff sim signoff/bomrell.toml flow --out build/flow/whole3` at commit 3d63347 with ABC_AREA set (the configuration committed after it) holds the whole-cycle fine path, the ready flag, the trim's dead band and the six clock gates. Its timing and power figures are from the routed layout with its extracted parasitics.

| Figure | Value | Limit | Result |
|---|---|---|---|
| violations (route DRC, antenna nets and pins) | 0 (0, 0, 0) | 0 | met |
| setup_slack_ns, slow | 0.336 | >= 0 | met |
| fine_path_slack_ns, slow (8 starts, 32 ends) | 0.527 | | |
| hold_slack_ns, fast | 0.094 | >= 0 | met |
| power_mw, typical | 4.486 | <= 5 | met |
| clock_gates | 6 | | |
| cells (fillers left out) | 3765 | | |
| cell_area_um2 | 49609 | | |
| area_um2 (outline) | 105050 | | |

| Power group (typical) | mW |
|---|---|
| registers | 2.668 |
| combinational | 1.057 |
| clock tree | 0.761 |
| total | 4.486 |

The worst setup path now runs from the reset synchroniser to the trim's code register, and the fine path from tdc_capture_q to fine[24] keeps 0.527 ns. The run took 7.95 CPU minutes by the flow's own count (cpu_minutes, the CPU time of its child processes) and 4.6 minutes of wall time.

The hold repair puts delay cells on every tdc_q bit, because the capture's clock arrives about 1 ns after the port's edge while tdc_q may change right after it (min input delay 0). In the run of commit fd0c579 (build/flow/whole1) that was three sg13g2_dlygate4sd3_1 a bit, and the capture then held with 0.273 ns at the fast library and kept 3.14 ns of setup slack for tdc_q at the slow library.

The flow bench in the clean-clone CI run of commit 8d1fb9d, where lock_detect registers lock from its next state and the settling boost is written as a pick, read 0.484 ns of setup, 0.588 ns on the fine path, 0.107 ns of hold, 0 violations, 4.509 mW (registers 2.669, combinational 1.075, clock tree 0.766) and 3802 cells in 104,749 um2, in 8.4 CPU minutes.

Earlier runs of the whole-cycle path read 0.315 ns, 4.711 mW and 3853 cells in 119,484 um2 (commit fd0c579, build/flow/whole1, before the ready flag) and 0.470 ns, 4.929 mW and 4372 cells in 131,540 um2 (commit 3d63347 with the speed script, build/flow/whole2). The nine candidates of the former half-cycle path (commit 9cf87e0) read -0.142 ns of setup, 7.421 mW and 9656 cells in 274,930 um2.

## Not run

- LVS: the flow's `make lvs` fails as installed, so it is not part of the script. The netlist that the router saw is the one that was timed.
- KLayout DRC on the streamed GDS (`make drc` of ORFS) is not run. The route count comes from OpenROAD's own router.
- The IR-drop analysis of the final report runs inside ORFS, but its figures are not read.
- No gate-level simulation of the routed netlist was run. The assertions behind the clock gates run in the RTL simulations only.
