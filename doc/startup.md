# DCO start-up

The four cores of the DCO sit on a square transformer, so the tank has four coupled modes. Only the wanted one leaves the two legs of every corner at the same voltage. The other three drive current through the coupling wires (rppd, about 5 Ω on the drains and 17 Ω on the gates) and lose Q there, as in "A Compact and Low Phase Noise Square-Geometry Quad-Core Class-F VCO Using Parallel Inductor-Sharing Technique" (Sections III-B and III-C). The start-up bench kicks the DCO towards each of the three other modes in turn and checks that it still settles into the wanted one, which the specification calls the in-phase mode.

## Modes

We read each core's differential drain signal (d0p minus d0n for core 0) and project the four signals onto the mode vectors of the paper's Z-matrix analysis. Core i has its drains on corners i and i+1, so in the in-phase mode adjacent cores read with opposite signs.

| Mode | Weights on cores 0 to 3 | Coupling wires that carry current |
|---|---|---|
| 1, in-phase (wanted) | +1, -1, +1, -1 | none |
| 2 | +1, +1, +1, +1 | all four corners |
| 3 | +1, +1, -1, -1 | corners 1 and 3 |
| 4 | +1, -1, -1, +1 | corners 0 and 2 |

Modes 3 and 4 have the same frequency, so any mix of the two is also a mode. The figure therefore takes them together as the root sum of their squares. A mode's amplitude is sqrt(2) times the rms of its projection over the read window, resampled on an even grid, and a pure mode reads the peak swing of one core. The projection is model/modes.py, with its tests in tests/test_modes.py.

## Bench

benches/startup.py runs three transients at the corner, one for each kick, with the whole DCO (analog/dco.sp) at the corner's usual lock code (coarse 36, 51 and 16 at tt, ss and ff, fine 16).
- The bias block, the supply source and the real tap loads are the ones of the tuning bench (the divider's first cell on t0, outbuf and the pin's inv_8 on t2).
- Every code pin is held at mid-rail in the operating point and is driven to its code from the start of the run by an sg13g2_buf_1, as the loop's logic drives it. Each buffer input steps from mid-rail to its level in 50 ps, and each pin carries 5 fF of wire.
- The kick is a 40 ps, 20 mA current pulse across each core's drains at 20 ps, weighted by the mode's vector. It puts about 0.5 V into mode 3 or 4. Mode 2 takes only about 10 mV because the wires shunt it, which is still about 40 dB above the in-phase mode at that time.
- Each run lasts 16 ns at 50 steps a cycle (trap). The figure is read over 12 to 16 ns and again over 8 to 12 ns.

The bench fails a run when the in-phase amplitude is under 0.1 V, when the in-phase swing moves by more than 2% inside the window, when the figure rises by more than 1 dB from the earlier window to the later one, or when the kick did not put more into its mode than into the in-phase mode over 0.1 to 0.35 ns.

| Printed figure | Meaning |
|---|---|
| other_mode_db | strongest other mode against the in-phase mode, worst of the three kicks (row startup_mode, at most -30 dB) |
| settle_ns | time for the in-phase swing to reach 90% of its swing in the window, worst kick |
| kick_M_other_db, kick_M_early_other_db | the figure after the kick towards mode M, in the window and in the earlier window |
| kick_M_mode2_db, kick_M_mode3_db, kick_M_mode4_db | each other mode against the in-phase mode |
| kick_M_start_db | mode M against the in-phase mode just after the kick |
| kick_M_amplitude_v, kick_M_settle_ns | in-phase amplitude in the window, and its 90% time |

## Results

Each corner was run with `signoff sim signoff/bomrell.toml startup --corner C --out build/startup/C` and BOMRELL_THREADS=1. The dco_core cell is the drawn core with its extracted capacitance, and every other cell is schematic. The CPU time is that of the three ngspice runs on a loaded machine.

| Figure | tt | ss | ff |
|---|---|---|---|
| other_mode_db (dB) | -64.60 | -65.86 | -64.06 |
| worst kick | mode 2 | mode 2 | mode 2 |
| mode 2 after the mode 2 kick (dB) | -83.3 | -83.3 | -83.1 |
| modes 3 and 4 after the mode 3 kick (dB) | -67.6, -67.7 | -69.0, -68.9 | -67.2, -67.3 |
| settle_ns (mode 2 kick) | 4.96 | 7.04 | 4.12 |
| settle_ns (mode 3 kick) | 1.87 | 2.66 | 1.83 |
| in-phase amplitude (V peak, one core's drain pair) | 0.70 | 0.68 | 0.83 |
| CPU (min) | 5.5 | 5.1 | 5.4 |

The table is from the first bank. With the open-bit pull of the new bank, the clean-clone CI run of commit 94afbfd (extracted core, the other cells schematic) read other_mode_db -63.20, -63.99 and -63.32 dB at tt, ss and ff (every kick within 0.01 dB of the worst), settle_ns 5.37, 6.87 and 4.61, an in-phase amplitude of 1.01, 0.97 and 1.04 V and 4.1, 4.0 and 4.3 CPU minutes. The amplitude is higher because the open bits' switch nodes now reach vt before the swing builds up.

Every kick settles into the in-phase mode well inside the first 8 ns. What stays in the other modes is the same for all three kicks and in both windows, so it is a steady residue of the DCO's own asymmetry (such as the divider on core 0 against the buffer on core 2) and not what is left of the kick. The mode 2 kick is the slowest start, because it leaves the in-phase mode about 40 dB below mode 2 and much lower than the other kicks do.

## Bank recovery after a mid-rail start

The code pins' mid-rail start leaves the open coarse bits' switch nodes near ground while the swing builds up, and the swing then pumps them below ground through the switch junctions. With the first bank an open bit pulled its nodes back to vt only through its driver's PMOS and the long bias resistors, so the in-phase amplitude kept creeping up long after the start-up. We followed this in single runs of 150 ns from the mode 3 kick, with the bench's deck and the header and netlist of the corner's bench run (`python3 benches/startup.py --kick mode3 --stop 150 --trace 10`).

| Window starting at | 10 ns | 50 ns | 100 ns | 130 ns |
|---|---|---|---|---|
| in-phase amplitude at tt (V) | 0.703 | 0.756 | 0.817 | 0.852 |
| other modes at tt (dB) | -64.7 | -64.4 | -64.2 | -64.1 |
| in-phase amplitude at ff (V) | 0.832 | 0.931 | 1.028 | 1.036 |
| other modes at ff (dB) | -64.2 | -63.6 | -63.4 | -63.4 |

The residue in the other modes grows a little faster than the in-phase amplitude, so the figure rose by 0.6 dB at tt and 0.8 dB at ff over these runs. That leaves over 30 dB to the limit, so the bench reads its figure at 12 to 16 ns, where the swing moves by under 2% inside the window, instead of waiting for the banks. 

The bank now pulls each open bit's bias node to vt through an NMOS on the code pin as well (DCO design failures, amplitude still rising). The same run at tt, 100 ns long, on the header and cells of a start-up run at tt (extracted core of an earlier drawing, the other cells schematic) with the new bank put into the cells, read an in-phase amplitude of 0.983 V at 10 ns and 0.983 to 0.985 V in every 10 ns window to 80 ns, with the other modes at -63.8 dB throughout. The start-up table of the Results section is from the earlier bank; the figures of the new one are given under it.

## Circuit fault

The start-up row guards against a coarse bank wired to the wrong corner. tests/faults/coarse_bank_wrong_drain.patch types d1n where d2n belongs on the Xcoarse line of analog/dco.sp, so core 2's coarse bank sits across corner 2, whose two legs swing together in the wanted mode, and core 2 tunes apart from the other three. On a patched copy the bench read -21.23, -24.21 and -18.94 dB at tt, ss and ff against the limit of -30 dB (doc/failures/dco.md).

An open coupling wire was tried first and is not caught by this bench. With XRD1 open the schematic core read -65.62 dB at tt against -65.18 dB intact, because the wanted mode carries no current in the wires and the other seven wires still damp modes 2 to 4. Only with all eight wires open did mode 2 win (44 dB above the in-phase mode). That patch edited analog/dco_core.sp, which the runs of the drawn core no longer read, so it was dropped.
