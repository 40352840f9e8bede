# DCO

The DCO is a square-geometry quad-core class-F oscillator after "A Compact and Low Phase Noise Square-Geometry Quad-Core Class-F VCO Using Parallel Inductor-Sharing Technique" (Sections III-A to IV-A). Four drain nodes N0 to N3 sit at the corners of the square transformer. Core i has its drains on Ni and Ni+1 and takes each gate from the gate coil of the other node, so adjacent corners swing in antiphase and the four cores run in phase. Each corner's coil splits into two legs, one to each core, and a short rppd wire joins the two legs' ends at the drain and at the gate. The wanted mode puts no current into these wires, while the other coupled modes lose Q in them.

One PMOS source from vdd feeds the four supply taps (vt), decoupled by MIM. The gate coils return to vt through 160 Ω, which damps the common mode of the cores (see doc/failures/dco.md). Both banks sit on the drain nodes and are MIM pairs with an NMOS switch between them. A code bit at 1 opens the switch and raises the frequency. The switch nodes are biased through rppd from an inverter supplied by vt, helped by an NMOS from vt on the code pin, so an open switch's nodes sit at the drain DC level and its junctions stay reverse biased.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| vbp | in | gate line of the bias block's PMOS diode (32 units) |
| c0 to c5 | in | coarse code, binary, CMOS levels |
| f0 to f31 | in | fine code, thermometer, CMOS levels |
| t0p, t0n | out | core 0's gate nodes, to the divider's first cell (mmd_cml23) |
| t2p, t2n | out | core 2's gate nodes, to outbuf |

Each tap carries the gate sinusoid at the DC level of vt (0.56 V at tt) and is loaded by its consumer's 30 fF MIM input. Cores 1 and 3 carry dummy inputs of the same size.

## Sizes

| Item | Value | Reason |
|---|---|---|
| drain coil, each corner | 0.35 nH trunk, two 0.1 nH legs, Q 11 at 4 GHz | Ld/4 = 0.4 nH seen by the wanted mode |
| gate coil, each corner | 1.015 nH trunk, two 0.29 nH legs, k = 0.69 | Lg/4 = 1.16 nH, turns ratio 1:1.7 |
| coil capacitance | 20 fF drain, 24 fF gate, half at each end | estimate |
| pair devices | 24u/0.13u ng=8, eight in all | gm 10 mS at 1.5 mA, gm·Rp = 4.5 against 2 |
| drain coupling wire | rppd 30u/0.3u, about 5 Ω | optimum mode-rejection resistor for the 0.35 and 0.1 nH coil parts at 4 GHz |
| gate coupling wire | rppd 10u/0.4u, about 17 Ω | the drain value scaled by Lg/Ld |
| fixed drain MIM | 18.295 µm square a core | coarse 32, fine 16 at 3.96 GHz (tt) with the extracted core and the coarse bank's wire estimates, which centres the band between ss and ff (18.98 µm before the bank's estimates, 19.64 µm on the schematic with estimated wires) |
| fixed gate MIM | 6.33 µm square a core | second resonance near 3f at mid band |
| supply source | 1808u/0.5u ng=452 | 226 bias units, 11.3 mA at tt, set by the stress at the top of the band at ff |
| tap decoupling | four 50 µm squares, 15 pF | |
| fine unit | 1.99 µm MIM pair, 1.5u switch, rppd 0.5u/95u | 1.34 fF differential with the drawn switch nodes, 0.68 MHz at 4 GHz (tt) (1.875 µm before the extraction) |
| coarse bank | see below | binary, 4.77 fF a core for bit 0 with its wire estimates |
| wire loads | extracted inside dco_core, estimated in dco_coarse, 30 fF on vt and 20 fF on vg outside them | the coarse bank, vt and vg figures are estimates (see Coarse bank wiring) |

Every coarse bit is split evenly over the four cores and has one pair of drivers for all four. The MIM sides were solved on the bank alone, with its wire-load estimates, so that bit b steps exactly 2^b times bit 0, with bit 0 made 1% heavy to keep the carries slightly negative at tt. The bias resistors shrink with the bit so that an open bit b > 0 loses 2^(b-1) times as much as bit 0. A major carry then leaves the tank's loss, the swing and the frequency's share of the swing unchanged. The switches are about 0.4 µm wide per fF of MIM in 2 µm fingers.

An open bit's bias node is pulled to vt by the inverter's PMOS (0.5 µm, with only vt of gate drive) and by an NMOS from vt whose gate is the code pin itself, a fifth of the switch width; a closed bit's node is pulled to vss by an NMOS of a twentieth of the switch width. With the PMOS alone the open bits' nodes followed vt's fall at start-up on a 20 to 90 ns time constant, and the frequency crept down by about 4 kHz a ns (see DCO design failures, coarse bank nodes).

| Bit | MIM side, each of the pair (µm) | Switch | Bias rppd | Gate driver NMOS | Open pull NMOS | Closed pull NMOS |
|---|---|---|---|---|---|---|
| 0 | 3.275 | 6u, 3 fingers | 0.5u/95u | 0.5u | 1u | 0.5u |
| 1 | 4.430 | 12u, 6 fingers | 0.5u/115u | 0.5u | 2.5u | 0.5u |
| 2 | 5.925 | 20u, 10 fingers | 0.5u/67.5u | 0.5u | 4u | 1u |
| 3 | 8.230 | 40u, 20 fingers | 0.5u/35.5u | 1u | 8u | 2u |
| 4 | 11.555 | 80u, 40 fingers | 0.5u/18u | 2u | 16u | 4u |
| 5 | 16.280 | 158u, 79 fingers | 0.5u/9u | 4u | 31.5u | 8u |

## Bias and settling

The supply source's gate (vbp) is driven by the bias block's PMOS diode of 96 units, each the source's own unit, whose NMOS mirror takes a filtered copy of the reference (doc/bias.md). vbp itself is not filtered, because the source's gate leakage across a filter resistor and the tap's start-up step through the source's Cgd moved the current by 1 to 30% (DCO design failures, bias mirror's noise). The diode holds vbp with a pole near 1 ns on the DCO deck, and the source's Cgd still carries every step of vt onto vbp at start-up and at every code change, so the settling rule below stands.

Every DCO run of benches/dco_sim.py (tuning, the loop bench's fit and the phase-noise bench) now runs 16 ns and reads its last 3 ns. Each deck has a zero-current AC probe on vbp, and an AC run after the transient gives the bias pole at that corner. The run fails when the window starts less than five bias time constants after the swing first reached 90% of its final value, when the swing moves by more than 2% inside the window, or when the frequency or the supply current moves between the window's two halves by more than 50 kHz (a tenth of the smallest fine step, 0.59 MHz at ff) or 0.3%.

| Settling (tuning bench, every run) | tt | ss | ff | Bound |
|---|---|---|---|---|
| bias time constant, slowest run (ns) | 1.19 | 1.34 | 1.08 | |
| least margin past five time constants (ns) | 4.36 | 1.77 | 3.30 | above 0 |
| largest frequency drift over the window (kHz) | 19.3 | 17.4 | 49.4 | 50 |
| largest current drift over the window (%) | 0.039 | 0.103 | 0.156 | 0.3 |

The ff column comes from a run of 14 ns read over its last 3 ns, with the first form of the drift reader, which took each half's crossings apart. That reader's ends fell back to a straight line and put a few tens of kHz into the drift (the tt run that stopped at coarse 62 read -50.2 kHz, the present reader -16.6 kHz on the same waveforms). The slowest start is coarse 0 at ss, which reaches 90% of its swing at 4.5 ns, and it set the 16 ns length.

## Results

All figures in this section come from schematic runs with the 19.64 µm drain MIM, the 1.875 µm fine MIM and the estimated wire loads, before the core was drawn. The figures of the extracted core follow in the next section. The tuning rows were read with `signoff sim -j 2 signoff/bomrell.toml tuning --corner tt,ss --out build/signoff-bias` (16 ns runs) and, for ff, the same command with 14 ns runs. The bench runs benches/tuning.py at each corner (20 or 21 DCO transients at 50 steps a cycle). It measures the bit weights, one fine unit in each core, the lock code's fine range and step, and the codes at both ends of the bank. A cubic of 1/f² against the code's position, fitted to these runs, fills in the other codes (rms error 19 to 28 ppm of the frequency).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| dco_low_ghz (range_low) | 3.690 | 3.535 | 3.868 | at most 3.90 |
| dco_high_ghz (range_high) | 4.300 | 4.133 | 4.495 | at least 4.10 |
| fine_step_mhz | 0.673 | 0.757 | 0.589 | at most 0.8 |
| fine_span_steps | 2.147 | 2.295 | 2.118 | at least 2 |
| coarse_step_mhz | 9.99 | 10.53 | 8.69 | 8 to 12 |
| dco_stress_v | 1.403 | 1.301 | 1.494 | at most 1.6 |
| coarse_lock_code | 36 | 51 | 16 | |
| dco_current_ma | 11.30 | 10.77 | 11.96 | |
| tap swing at the lock code (V) | 0.702 | 0.674 | 0.720 | |
| coarse 0, fine 0 (GHz) | 3.683 | 3.527 | 3.860 | |
| coarse 63, fine 32 (GHz) | 4.313 | 4.146 | 4.508 | |
| ngspice transient time, all runs (min) | 17.4 | 16.7 | 15.9 (14 ns runs) | |

Every row is met at every corner. The settled current is 226 times the 50 µA unit, 0.7 mA below what the earlier, unsettled runs read, so the swing and the stress fell and the band moved down by about 0.5 MHz at tt. The tightest margins are the fine step at ss (0.04 MHz), the coarse step at ff (0.69 MHz), and the band's ends, 32 MHz from their limits at ff and 33 MHz at ss. The worst stress is now 0.11 V under the limit at ff.

![DCO frequency against coarse code at tt, ss and ff, from the tuning bench runs](tuning.png)

doc/tuning.png is drawn by `python3 benches/plot_tuning.py FOLDER...`, given the corner folders that the tuning runs leave under the run folder's spec/tuning/ (here the tt, ss and ff folders of the clean-clone CI run of commit ec937d4, on the extracted core with the coarse bank's wire loads and the filtered bias). Its title names the bench, the view and the corners.

### Tap source

`BOMRELL_CORNER=tt python3 benches/dco_sim.py tap --coarse 36` (schematic) runs the lock code at tt twice, the second time with 2 kohm of rppd across t0p and t0n. The swing of t0p fell from 0.703 to 0.634 V. The supply is a current source, so the tap behaves as a current into the tank's resistance, which gives 109 ohm on each side. The divider bench drives its chain through this resistance (doc/divider.md). It was not measured at ss or ff.

### Coarse bank alone

`BOMRELL_CORNER=tt python3 benches/dco_sim.py bank` (schematic) drives the four cores' drains of one bank per code with a 0.57 V, 4 GHz differential sine at the tap DC level and reads each code's differential capacitance. The carry error is the step from code 2^b - 1 to 2^b less bit 0's step, in bit-0 steps.

The table is the bank of commit 91f7623, with its wire-load estimates. Every column was run with the corner's SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP, _RES and _CAP set by hand, which the bench reads in place of BOMRELL_CORNER, so that the crossings could be run too.

| Figure | tt | ss | ff | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| bit 0 step, four cores (fF) | 19.06 | 21.57 | 16.56 | 16.46 | 21.71 |
| bit 0 step of commit df81770, before the estimates and the resize (fF) | 19.90 | 22.44 | 17.35 | 17.23 | 22.58 |
| carry errors, bits 1 to 5 (LSB) | -0.015 to -0.031 | -0.021 to -0.090 | -0.015 to +0.035 | -0.009 to +0.033 | -0.026 to -0.087 |

Before the bank had wire loads, two dco_sim runs at ff (coarse 31 and 32, fine 16, 8 ns) stepped 11.13 MHz, where the bench's model gives 9.97 MHz, so the carry at 4.14 GHz is 0.12 LSB larger in the DCO than on the bank alone. The tap swing moved by only 0.4% across it (it moved 2.6% before the bias resistors were scaled). The fine span of 2.12 steps at ff just covers such a carry. The bench's model assumes binary bits, so a carry error of this size would not show in the band edges.

## Extracted core

Every bench that lists dco_core in signoff/bomrell.toml (tuning, model, loop, divider, startup, spur) now simulates the core as Magic extracts it from the drawing, with capacitance only (doc/dco_core_layout.md). The other cells stay schematic. The extraction carries the wiring that the schematic approximated with 10 fF on each drain node and 5 fF on each gate node, so those estimates were removed from analog/dco.sp.

The first tuning run on the extracted core missed range_low, range_high and fine_span at tt (`signoff sim signoff/bomrell.toml tuning --corner tt --out build/extract/tuning_tt`, 19.64 µm drain MIM, 1.875 µm fine MIM). Every code ran 7.7 coarse LSB low, with coarse 1, fine 0 at 3.633 GHz and coarse 62, fine 32 at 4.203 GHz. The fine unit fell to 0.558 MHz, so the span was 1.787 coarse steps and the band broke at every code. The coarse step (9.97 MHz), the stress (1.379 V) and the current (11.29 mA) hardly moved. The causes and the two resizes are in doc/failures/dco.md. We cut the drain MIM to 18.98 µm and grew the fine MIM pair to 1.99 µm in the schematic and the drawing, and the bench then met every row at the three corners.

The extracted columns below come from `signoff sim signoff/bomrell.toml tuning --corner C --out build/extract/tuning_C_final` on commit df4fbc6, one corner at a time. The six rows of the schematic columns come from the CI run of commit 4cf785c, and the current, lock code and tap swing from the schematic runs of the Results section.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted | Limit |
|---|---|---|---|---|---|---|---|
| dco_low_ghz | 3.690 | 3.686 | 3.535 | 3.536 | 3.868 | 3.858 | at most 3.90 |
| dco_high_ghz | 4.300 | 4.291 | 4.133 | 4.131 | 4.495 | 4.478 | at least 4.10 |
| fine_step_mhz | 0.673 | 0.659 | 0.757 | 0.739 | 0.590 | 0.581 | at most 0.8 |
| fine_span_steps | 2.147 | 2.120 | 2.295 | 2.249 | 2.118 | 2.154 | at least 2 |
| coarse_step_mhz | 9.99 | 9.92 | 10.53 | 10.45 | 8.69 | 8.56 | 8 to 12 |
| dco_stress_v | 1.403 | 1.413 | 1.301 | 1.325 | 1.494 | 1.500 | at most 1.6 |
| dco_current_ma | 11.30 | 11.29 | 10.77 | 10.77 | 11.96 | 11.95 | |
| coarse_lock_code | 36 | 36 | 51 | 51 | 16 | 17 | |
| tap swing at the lock code (V) | 0.702 | 0.725 | 0.674 | 0.697 | 0.720 | 0.755 | |
| bench CPU time (min) | 15.8 | 28.3 | | 28.2 | | 31.5 | |

The band's ends are back within 17 MHz of the schematic's, and the smallest margins are still the top of the band at ss (31 MHz), the coarse step at ff (0.56 MHz) and the stress at ff (0.10 V). The fine unit came back to 0.0675 coarse steps at tt against 0.0680 on the schematic. The tap swing is 3 to 5% higher than on the schematic at the same current, which raised the stress by up to 0.024 V. The bench takes almost twice the CPU time of the schematic runs, because the extracted core holds about 1,500 wiring capacitors and simulates each pair device as eight separate fingers.

The model bench fits its own DCO at the lock code. One run at tt on the extracted core (`BOMRELL_THREADS=2 signoff sim signoff/bomrell.toml model --corner tt --out build/extract/model_tt`, commit 9e07285) met all four of its rows:

| Figure | tt extracted | tt schematic | Limit |
|---|---|---|---|
| fit_fine_mhz | 0.6570 | 0.6707 | |
| fit_f16_ghz | 3.9966 | | |
| fit_coarse_step_mhz | 9.916 | | |
| jitter (ps rms) | 0.640 | 0.70 | at most 1.5 (stretch 1.3) |
| bandwidth (MHz) | 1.683 | 1.78 | 1 to 5 |
| peaking (dB) | 0.624 | 0.65 | at most 1.5 |
| lock time (µs) | 80.6 | 80.6 | at most 100 |

The schematic column is the CI run of commit 4cf785c, made before the dithered modulator, so the loop figures differ for that reason too. The run took 33.8 CPU minutes, 15.4 of them in the phase-noise runs. The model and loop benches were not run at ss or ff on the extracted core in that step.

After the coarse bank got its open-bit pull (commit fc82056), the clean-clone CI run of commit 94afbfd read the same tuning figures at tt and ff as the extracted columns above, to the digits shown. At ss the bench chose lock code 52 instead of 51, where the step from 51 is a carry: fine_step 0.742 MHz, fine_span 2.126, coarse_step 11.15 MHz, and the band 3.536 to 4.131 GHz with stress 1.324 V as before. The model and loop benches ran at all three corners in that run; their figures are in the README.

## Coarse bank wiring

The coarse bank is not drawn, and until commit 91f7623 it had no wiring in any bench. analog/dco_coarse.sp now holds estimates for a bank drawn in rows like the fine bank's, each scaled from the extracted fine unit (a 1.99 µm MIM pair and a 1.5u switch, whose switch nodes carry 3.4 and 2.6 fF of wiring). The netlist's comments give each scaling.

| Estimate, each unit | Fine unit, extracted (fF) | Scaled by | Bit 0 (fF) | Bit 5 (fF) |
|---|---|---|---|---|
| between the switch nodes | 1.30 | the switch's fingers (0.205 fF each, from a Magic extraction of the kit's nmos) and the plate's side, 0.62 fF fixed | 1.98 | 19.72 |
| each switch node to vss | 0.67, and 0.33 to the next rows' nodes | the fingers, and the plate by Magic's Metal5 area and fringe figures | 1.38 | 6.68 |
| each plate to its drain column | 0.43 | the area of the plate's 0.6 µm rim | 0.64 | 2.80 |

The feed adds 12 fF to vss on each drain node, for 68 µm of 3 µm TopMetal1 over the six rows and 60 µm on to the drain exit at 0.092 fF/µm, and 5 fF between dp and dn of each core, where the two columns run 1.7 µm apart over the rows. Couplings sit between the nets that the extraction couples, not on vss.

On the bank bench at tt the estimates cut bit 0 from 19.90 to 17.28 fF and bit 5 by 8%, and the major carries rose to +0.55 LSB (DCO design failures, coarse carries with the bank's wiring). We solved the MIM sides again with the estimates in and set bit 0 to 19.06 fF, 4.2% below its old step at tt and 4.5% below at ss_bcs. This should raise the fine span at ss_bcs from 1.958 to about 2.05 while the coarse step at ff stays above 8 MHz. At coarse 36 the bank now adds 38 fF a core more than before (992.9 against 839.6 fF for the four cores on the bank bench, 11 fF a core of it the feed), so the drain MIM went from 18.98 to 18.295 µm (38.4 fF) in the schematic and the drawing.

In every DCO row (the tuning, model, loop, divider, start-up and spur benches) the pairs, the fixed MIMs, the fine bank, the coupling wires and all the wiring between them come from the extraction of the drawn core (Magic, capacitance only). The coarse bank's devices are schematic and its wiring is the estimate above. The coils are pi models with estimated capacitance, vt and vg carry 30 and 20 fF of estimated wire, and the bias, divider and buffer are schematic. The bank's estimates and the core's extracted wiring each move the band by about 38 fF a core, so range_low and range_high rest on both about equally. fine_step comes from the extracted fine unit. fine_span and coarse_step also depend on the coarse step, whose switch-node wiring (13% of bit 0 at tt) is estimated.

The figures below come from `BOMRELL_THREADS=1 signoff sim -j 1 signoff/bomrell.toml tuning --corner C --out build/dco/tuning_C` on commit 91f7623, one run for each corner. The earlier columns are the extracted runs of commit df4fbc6 from the section above.

| Figure | tt | ss | ff | tt before | ss before | ff before | Limit |
|---|---|---|---|---|---|---|---|
| dco_low_ghz | 3.6965 | 3.5493 | 3.8656 | 3.686 | 3.536 | 3.858 | at most 3.90 |
| dco_high_ghz | 4.2786 | 4.1255 | 4.4584 | 4.291 | 4.131 | 4.478 | at least 4.10 |
| fine_step_mhz | 0.6597 | 0.7423 | 0.5810 | 0.659 | 0.739 | 0.581 | at most 0.8 |
| fine_span_steps | 2.206 | 2.208 | 2.243 | 2.120 | 2.249 | 2.154 | at least 2 |
| coarse_step_mhz | 9.538 | 10.732 | 8.242 | 9.92 | 10.45 | 8.56 | 8 to 12 |
| dco_stress_v | 1.415 | 1.328 | 1.505 | 1.413 | 1.325 | 1.500 | at most 1.6 |
| coarse_lock_code | 36 | 52 | 17 | 36 | 51 | 17 | |
| dco_current_ma | 11.293 | 10.769 | 11.948 | 11.29 | 10.77 | 11.95 | |
| tap swing at the lock code (V) | 0.730 | 0.704 | 0.761 | 0.725 | 0.697 | 0.755 | |
| bench CPU time (min) | 8.2 | 7.9 | 8.7 | 28.3 | 28.2 | 31.5 | |

Every row is met at the three corners. The band lost 23 MHz of span at tt and stayed centred, with its top at ss 25.5 MHz and its bottom at ff 34.4 MHz inside the limits. The tightest margins are now the coarse step at ff (0.24 MHz), the fine step at ss (0.058 MHz) and the stress at ff (0.095 V). The fine span is at least 2.206 at the three corners.

The crossings were not run, because benches/crossings.py runs its benches at all four crossings and cannot pick ss_bcs and ff_wcs. The bank bench's bit 0 at ss_bcs (16.46 against 17.23 fF) puts the fine span there at about 2.05 coarse steps, and the fine step at ff_wcs (0.7834 MHz) does not depend on the bank. If the crossings' band ends move as at ss and ff (top 5.5 MHz down, bottom 7.6 MHz up), the ss_cold top falls to about 4.122 GHz and the ss_bcs bottom rises to about 3.885 GHz. These are estimates until the crossings are run.

## Open points

- Phase noise pays for the cut from 14 mA to 11.3 mA (tap swing 0.702 V at the settled bias against 0.874 V at 14.6 mA, tt). The loop's jitter estimate must use the DCO at 226 units and the settled bias.
- The bench's frequencies read about 0.12% low at 50 steps a cycle (doc/cpu_budget.md).
- Start-up into the in-phase mode is checked by the correlation of taps 0 and 2 (above 0.99) in every tuning run, and from kicks that favour each other mode by the start-up bench (doc/startup.md).
