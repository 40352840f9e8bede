# DCO

The DCO is a square-geometry quad-core class-F oscillator after "A Compact and Low Phase Noise Square-Geometry Quad-Core Class-F VCO Using Parallel Inductor-Sharing Technique" (Sections III-A to IV-A). Four drain nodes N0 to N3 sit at the corners of the square transformer. Core i has its drains on Ni and Ni+1 and takes each gate from the gate coil of the other node, so adjacent corners swing in antiphase and the four cores run in phase. Each corner's coil splits into two legs, one to each core, and a short rppd wire joins the two legs' ends at the drain and at the gate. The wanted mode puts no current into these wires, while the other coupled modes lose Q in them.

One PMOS source from vdd feeds the four supply taps (vt), decoupled by MIM. The gate coils return to vt through 160 Ω, which damps the common mode of the cores (see doc/failures/dco.md). Both banks are MIM pairs with an NMOS switch between them. A code bit at 1 opens the switch and raises the frequency. The switch nodes are biased through rppd from an inverter supplied by vt, so an open switch's nodes sit at the drain DC level and its junctions stay reverse biased within the stress limit.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| vbp | in | gate of the bias block's PMOS mirror unit |
| c0 to c5 | in | coarse code, binary, CMOS levels |
| f0 to f31 | in | fine code, thermometer, CMOS levels |
| t0p, t0n | out | core 0's gate nodes, to cml_div2 |
| t2p, t2n | out | core 2's gate nodes, to outbuf |

Each tap carries the gate sinusoid at the DC level of vt (about 0.7 V) and is loaded by its consumer's 30 fF MIM input. Cores 1 and 3 carry dummy inputs of the same size.

## Sizes

| Item | Value | Reason |
|---|---|---|
| drain coil, each corner | 0.35 nH trunk, two 0.1 nH legs, Q 11 at 4 GHz | Ld/4 = 0.4 nH seen by the wanted mode |
| gate coil, each corner | 1.015 nH trunk, two 0.29 nH legs, k = 0.69 | Lg/4 = 1.16 nH, turns ratio 1:1.7 |
| coil capacitance | 20 fF drain, 24 fF gate, half at each end | estimate |
| pair devices | 24u/0.13u ng=8, eight in all | gm 11 mS at 1.75 mA, gm·Rp = 4.9 against 2 |
| drain coupling wire | rppd 30u/0.3u, about 5 Ω | optimum mode-rejection resistor for the 0.35 and 0.1 nH coil parts at 4 GHz |
| gate coupling wire | rppd 10u/0.4u, about 17 Ω | the drain value scaled by Lg/Ld |
| fixed drain MIM | 20.3 µm square a core | 4.0 GHz near coarse 30 |
| fixed gate MIM | 5.6 µm square a core | gate capacitance 0.0975 of the drain's, second resonance at 3f |
| supply source | 2240u/0.5u ng=560 | 280 bias units, 14 mA |
| tap decoupling | four 50 µm squares, 15 pF | |
| fine unit | 1.52 µm MIM pair, 1u switch | about 1.4 fF differential |
| coarse bit b | 2.5 µm MIM pair times sqrt(2^b), switch 4 µm times 2^b, bits 3 to 5 with 15% of their weight on the gate nodes | binary, third harmonic kept near 3f |
| bias resistors | rppd 0.5u/95u (fine), 0.5u/38u (coarse) | above 20 kΩ, so an open bank adds little loss |
| wire loads | 10 fF a drain node, 5 fF a gate node, 30 fF on vt, 20 fF on vg | estimate |

## Results

All figures are schematic runs with benches/dco_sim.py.

| Figure | Value | Run |
|---|---|---|
| frequency, coarse 30, fine 16 | 3.861 GHz at 50 steps a cycle, 3.866 GHz at 200 | ss, 12 ns |
| supply current | 13.95 mA | ss, coarse 30, fine 16 |
| coarse 0, fine 0 | 3.818 GHz, 14.71 mA, tap 0.82 V peak | tuning bench, tt |
| coarse bits 0 to 4 at fine 0 | +5.6, +12.3, +26.1, +50.4, +107.2 MHz | tuning bench, tt |
| peak device stress | 1.46 V (Vgd, pair device) | tuning bench, tt, coarse 0 |

The coarse bank moves too little. The LSB is 5.6 MHz at the bottom of the band, against 8 to 12 MHz, and the band starts at 3.818 GHz instead of near 3.70 GHz. The fix is in doc/failures/dco.md. The tuning bench has not yet run to its end at any corner, and ss and ff have not been run. Start-up into the in-phase mode and the stress under 1.6 V were seen at tt only. doc/tuning.png is made by benches/plot_tuning.py from the bench's tuning.json files.
