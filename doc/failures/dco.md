# DCO design failures

## Common-mode oscillation near 24 GHz

Seen in the first transient of the whole DCO (dco_sim run at tt, schematic, coarse 30, fine 16): every drain node swung in phase from 0 to 1.6 V at 24.4 GHz, with every gate node in antiphase to the drains, and the tap signals t0p and t0n were equal.

Cause: the banks and the fixed tank capacitors are all differential, so in the common mode the drain and gate nodes carry only device and wire capacitance. Above the gate coils' own common-mode resonance the gate swings in antiphase to its drain, and each pair then has positive feedback in the common mode. A larger tap decoupling capacitor (4 x 34 pF) did not change it, so the supply tap was not part of the loop.

Fix: the four gate coils return to a shared node vg, which reaches vt through a 160 Ω rppd. The wanted mode puts no current into vg, because adjacent corners are in antiphase, while the common mode of the gate coils is damped. The next run started in the in-phase mode (taps 0 and 2 correlated at +0.9999) at 4.035 GHz.

## Gate-drain stress over 1.6 V at 16 mA

Seen in the dco_sim run at tt (schematic, coarse 30, fine 16, 16 mA): peak Vgd of 1.69 V on the pair devices, with the tap (gate) swing at 0.96 V peak.

Cause: the 1:1.7 gate coil raises the gate swing to about 1.2 times the drain swing, and both sit on the same DC level, so Vgd reaches the sum of the two amplitudes.

Fix: the supply source was cut to 280 units (14 mA). The tuning bench at tt then read 1.46 V at coarse 0. The top of the band was not yet checked (see the next stress entry).

## Coarse bank too light

Seen in the tuning bench at tt (schematic, first bank): the coarse LSB moved 5.6 MHz at the bottom of the band and about 7.4 MHz near 4.0 GHz, and code 0 with fine 0 ran at 3.818 GHz, against 8 to 12 MHz and a bottom near 3.70 GHz.

Cause: each bit's switch, its rppd bias resistors and the wire at the switch nodes leave about a third of the MIM in the tank when the switch is off. On top of this, a drain capacitor moves the class-F tank's fundamental less than a simple LC tank predicts.

Fix: the bank was resized from a bench of the bank alone (`python3 benches/dco_sim.py bank`), which reads each code's differential capacitance under the DCO's drain swing. The LSB is now 4.92 fF a core on against off (it was 3.29 fF), and the fixed drain MIM went from 20.3 µm to 19.64 µm. The tuning bench at tt then read a 10.08 MHz step at the lock code and 3.682 GHz at code 0, fine 0 (see doc/dco.md).

## Coarse bits not binary

Seen in the same tuning bench at tt (first bank): in 1/f², bit 0 moved 0.85 and bit 1 0.95 of their share of bit 5, so code 31 to 32 stepped 2.2 LSB, code 15 to 16 1.5 LSB and code 3 to 4 1.2 LSB. A lock code on a major carry would have failed the coarse step row.

Cause: the bias resistors, the four drivers and the MIM perimeter are the same in every bit, so they weigh most in the small bits. Bits 3 to 5 also put 15% of their weight on the gate nodes and bits 0 to 2 did not, so the carries mixed gate and drain capacitance, whose effect on the frequency differs.

Fix: every bit is now on the drain nodes only, with one pair of drivers a bit for the four cores, and the MIM sides were solved on the bank bench so that bit b steps exactly 2^b times bit 0. The fixed gate MIM grew from 5.6 µm to 6.33 µm to keep the gate capacitance of the old bank at mid band. The bank bench reads the carries between -0.015 and -0.029 LSB at tt, down to -0.086 LSB at ss and up to +0.040 LSB at ff (doc/dco.md).

## Fine unit half its intended step

Seen on the bank bench at tt (schematic, 0.57 V drain swing): the 1.52 µm fine unit moved 0.74 fF differential on against off, against the 1.4 fF of its sizing, which is about 0.37 MHz at 4 GHz.

Cause: the 95 µm bias resistors add about 4.6 fF of their own capacitance at each switch node, so an open switch leaves 60% of the MIM in the tank.

Fix: the unit's MIM grew to 1.875 µm and its switch to 1.5 µm, for 1.34 fF. The long resistors were kept, because a 38 µm resistor quadruples the off-state loss of 32 units. The tuning bench reads 0.66 to 0.69 MHz at tt.

## Drain-gate stress over 1.6 V at the top of the band

Seen in dco_sim runs at ff (schematic, 8 ns, first bank, 280 units): 1.605 V at coarse 0, fine 0 (4.010 GHz) and 1.773 V at coarse 63, fine 32 (4.532 GHz). With the new bank and 244 units the run at ff, coarse 63, fine 32 read 1.645 V at 4.498 GHz, and with 231 units 1.587 V at 4.518 GHz.

Cause: the supply is a current source, so the swing follows the tank's parallel resistance, which grows with the square of the frequency for the coil's fixed series resistance. At ff the current is 4% higher and the band's top sits near 4.5 GHz, 5% above tt. The worst figure is the drain at its peak (1.28 V) against the gate at its trough (-0.37 V), so moving the gate's DC level cannot help without pushing Vds over the limit.

Fix: the supply source was cut to 226 units (12.0 mA at tt). The tuning bench at ff then read 1.567 V at coarse 63, fine 32, and 1.542 V after the bias resistors of the next entry added loss at the top of the band. The tap swing at the lock code fell from 0.874 V (14.6 mA, coarse 30, fine 16, tt) to 0.738 V (coarse 36, fine 16, tt), which costs about 1.5 dB of phase noise. The loop's jitter estimate must use the DCO at 226 units.

## Carry error from the bank's loss

Seen in the tuning bench at ff (schematic, bank with 38 µm bias resistors in every bit): range_low was missed at 3.990 GHz, because the band broke between codes 16 and 17. Two dco_sim runs at ff then showed coarse 31 to 32 at fine 16 stepping 12.66 MHz (4.1319 to 4.1446 GHz) where 10 MHz was expected, while the bank bench read that carry as +0.05 LSB.

Cause: an open switch loses about 16 µS through its bias resistors in every bit, while a closed switch loses in proportion to its size. Code 31 has five open bits and code 32 one, so the tank's loss fell by 2.7% across the carry, the tap swing rose from 0.801 to 0.822 V, and the amplitude-dependent device capacitance moved the frequency by about 0.27 LSB. The bench's model added each bit's 1/f² term measured from code 0, which also holds the swing's growth with frequency, and it read this carry as +0.68 LSB.

Fix: the bias resistors now shrink with the bit (95, 115, 67.5, 35.5, 18 and 9 µm) so that an open bit b > 0 loses 2^(b-1) times as much as bit 0, and a major carry leaves the loss unchanged. The bench's model is now a cubic of 1/f² against the code's position, which follows the swing's growth, and the band edges are still measured at codes 0, 1, 62 and 63. The tuning bench at ff then met range_low at 3.868 GHz, and the two runs at coarse 31 and 32 stepped 11.13 MHz with the tap swing moving 0.4% (0.806 to 0.809 V). That step is still 0.12 LSB above the model's, against +0.035 LSB on the bank bench, and the fine span of 2.12 steps at ff only just covers it.

## Readings taken before the bias settled

Seen in a dco_sim run of 80 ns at tt (schematic, coarse 36, fine 16, the bias with one PMOS unit and a 5 kohm, 2 pF filter on vbp): vbp was pulled 7.5 mV below its operating point during the start-up and recovered over the whole run, so the supply current fell from 11.98 to 11.62 mA and the frequency from 4.00244 to 4.00196 GHz between 4.5 and 76 ns. The tuning bench read at 5 to 8 ns and the loop bench's fit at 9 to 12 ns, so every DCO figure was taken about 0.7 mA above the settled current of 11.3 mA.

Cause: the supply source's 1808/0.5 um gate adds about 8 pF to the filter, and the diode's 2.8 kohm adds to its 5 kohm, so the pole sat at 2.05 MHz (an AC run of the bias with the source, 78 ns). At start-up vt falls by about 50 mV and the source's Cgd carries that onto vbp.

Fix: the filter was removed and vbp is now set by a diode of 32 PMOS units fed by 32 NMOS units, with vbn rebuilt from vbp in a diode of its own. The pole measured on the DCO deck is 1.18 ns at tt and 1.34 ns at ss. dco_sim now reads the pole in an AC run of each deck, raises when the window starts less than five time constants after the swing reaches 90%, and checks that the frequency and the current stay steady over the window. It reads 14 ns runs over their last 3 ns.

## Frequency read with a beat against the time step

Seen in the first settled run at ss (dco_sim, coarse 36, fine 16, 13 ns): the frequency of the two halves of the window differed by 54 kHz, over the 50 kHz bound, while six successive 1.5 ns windows scattered by about ±30 kHz without a trend.

Cause: the crossings were read by a straight line between the two samples around each one. The waveform's curvature leaves an error that beats with the 5 ps time step over about 16 cycles, which moves a six-cycle window's frequency by tens of kHz.

Fix: each crossing is read from the cubic through four samples. The same run then gave 6.3 kHz between the halves, and the period-by-period frequency lost its sawtooth.

## Coarse bank nodes still moving 40 ns after start-up at ff

Seen in the kicked runs of the phase-noise bench at ff (schematic, coarse 16, fine 16, -40 °C). vbp held within 0.4 mV and the supply current within 0.5% over the run, but the coarse bank's nodes did not:
- the open bit 4's driver output (d4_s) fell from 0.575 V at 5 ns to 0.567 V at 18 ns and 0.555 V at 40 ns, still falling, and its switch node with it;
- the closed bit 5's switch node sat at -48 mV at 5 ns and recovered to -9 mV at 18 ns and -2 mV at 25 ns, with its driver output following.

The frequency fell by 325 kHz over the kicks from 20 to 42 ns, within the bench's drift bound of 363 kHz (the project's 50 kHz in 3 ns, taken as a rate) but close to it. Two earlier runs failed that bound at -563 and -551 kHz, with the kicks from 11 and 20 ns. Both had one gate reading several times the others, which bends the drift fit, so they overstate the drift.

Cause: the start-up swing pumps the switch nodes through the MIM pairs, and they recover through the bias resistors and the drivers. An open bit's driver is a PMOS from vt with its gate at 0 V, so it has only vt (0.55 V) of gate drive, which at -40 °C is close to its threshold, and it pulls the node back over tens of nanoseconds. The switches' junction capacitance moves the frequency while the nodes move. dco_sim's read window (13 to 16 ns) sits inside this recovery at ff.

Fix: every bit's bias node now has an NMOS from vt gated by the code pin beside the PMOS, a fifth of the bit's switch width (1 to 31.5 µm), and the NMOS that pulls a closed bit's node to vss grew to a twentieth of the switch width (0.5 to 8 µm). The PMOS alone left the node a few tens of mV from vt, on a time constant of about 20 ns (bit 2) to 90 ns (bit 5), because the start-up moves vt by about 40 mV and the PMOS has only vt of gate drive. In scratch runs of the schematic bank alone at ss (coarse 52, a 0.6 V drive, vt stepped from 0.62 to 0.58 V; the deck was not kept), an NMOS of a tenth of the switch width brought the open bits' bias nodes within 10 mV of vt by 8 ns and one of a quarter within 3 mV, against up to 18 mV still at 76 ns with the PMOS alone; the fifth chosen lies between them. A 60 ns run of the whole DCO at ss (coarse 52, fine 16, extracted core of an earlier drawing, 50 steps a cycle) then moved 18 kHz from 16 to 22 ns and under 2 kHz from 28 ns on, where the old bank fell about 4 kHz a ns to the end of the run.

## Fine span under two coarse steps at ss with fast passives

Seen in the tuning bench at the crossing ss_bcs (ss transistors, 125 C, 1.14 V, bcs passives; `make crossings`, schematic, 16 ns runs): fine_span read 1.958 coarse steps against at least 2, with a fine step of 0.566 MHz and a coarse step of 9.23 MHz on lock code 15. Every other tuning row was met there, and the span read 2.12 to 2.29 at tt, ss, ff and the other three crossings.

Cause: not traced. The bcs MIM is 10% smaller, which moves the lock code from 51 to 15, and the ss switches and the fine unit's long bias resistors leave a larger share of the fine unit's MIM out of the tank than of the coarse bits' MIM.

Fix: when the coarse bank got its wire estimates (next entry), its bit 0 was made 4.5% lighter at ss_bcs (4.2% at tt), because the fine step at ff_wcs (0.7834 MHz against 0.8) leaves the fine unit no room to grow. The tuning bench reads 2.21 to 2.24 at tt, ss and ff (commit 91f7623), and at the four crossings 2.166 (ss_bcs) to 2.235 (ff_wcs), with the filtered bias in (`make crossings`, tuning only, commit e27fb3a, doc/crossings.md).

## Coarse carries positive with the bank's wire estimates

Seen on the bank bench at tt (`python3 benches/dco_sim.py bank`, the old MIM sides with the new wire estimates in analog/dco_coarse.sp): bit 0 fell from 19.90 to 17.28 fF and bit 5 from 629.5 to 579.2 fF, and the major carries read +0.01, +0.06, +0.16, +0.31 and +0.55 LSB.

Cause: each unit's via stacks, straps and plate rim do not shrink with the bit, so the wiring keeps a larger share of a small bit's MIM in the tank when its switch is open (13% of bit 0's step against 8% of bit 5's).

Fix: the MIM sides were solved again on the bank bench with the estimates in (3.275 to 16.28 µm, against 3.16 to 16.01), for a bit 0 of 19.06 fF and carries of -0.015 to -0.031 LSB at tt. The bank's wiring and larger MIMs add 38 fF a core at coarse 36, which the drain MIM's cut from 18.98 to 18.295 µm takes off. The tuning bench then met every row at tt, ss and ff (doc/dco.md, Coarse bank wiring).

## Amplitude still rising 100 ns after a mid-rail start of the code pins

Seen in the start-up bench's long runs (`python3 benches/startup.py --kick mode3 --stop 150 --trace 10` with the header and netlist of the corner's bench run, extracted dco_core, the other cells schematic). At tt the in-phase amplitude rose from 0.703 V at 10 ns to 0.817 V at 100 ns and 0.852 V at 130 ns, still rising by about 1.2 mV/ns. At ff it rose from 0.832 V at 10 ns to 1.028 V at 100 ns and held 1.035 to 1.036 V from 110 to 140 ns. In a draft of the bench at tt (schematic core, 20 steps a cycle) the switch node of the open bit 5 (d5c0_a) started at -0.19 V and had only reached -0.09 V at 140 ns, and that of the open bit 2 moved from -0.14 V to +0.52 V.

Cause: with the code pins at mid-rail in the operating point, every bank driver sits halfway and the switch nodes start near ground. The swing builds up within about 2 ns, before the open bits' nodes have reached vt, and the switch junctions pump them below ground. An open bit pulls its nodes back only through its driver's PMOS from vt and its bias resistors (the same weak pull as in the entry on the coarse bank nodes at ff above). The swing grows as the nodes recover.

Fix: the stronger pull of the entry on the coarse bank nodes above; the NMOS on the code pin also sets the node from the pin as soon as the pin leaves mid-rail. The same long run at tt (`python3 benches/startup.py --kick mode3 --stop 100 --trace 10`, the header and cells of a start-up run at tt, extracted core of an earlier drawing, with the new bank put in) read an in-phase amplitude of 0.983 V at 10 ns and 0.983 to 0.985 V in every 10 ns step to 80 ns, with the other modes at -63.8 dB throughout.

## Band low and fine span under two steps on the extracted core

Seen in the tuning bench at tt on the C-extracted dco_core (`signoff sim signoff/bomrell.toml tuning --corner tt --out build/extract/tuning_tt`, drawing of commit f570ca7, 19.64 µm drain MIM, 1.875 µm fine MIM). Every code ran 1.6 to 2.3% below the schematic: coarse 1, fine 0 at 3.633 GHz against 3.690 and coarse 62, fine 32 at 4.203 GHz against 4.300. The fine unit fell to 0.0568 coarse steps against 0.0680, so the fine step was 0.558 MHz and the span 1.787 coarse steps. The bench needs each frequency inside the fine range of two neighbouring codes, so with a span under two steps the band broke into one overlap at each code, and it read range_low 3.994 GHz and range_high 4.002 GHz. A second run at ss on the same drawing was stopped after coarse 16; it read coarse 0, fine 0 at 3.477 GHz against 3.527 on the schematic.

Cause: two separate effects of the wiring.
- The band. The extraction adds about 26 fF to vss on each drain node (10 fF estimated), 12 to 16 fF on each gate node (5 fF estimated) and 11.4 fF between dp and dn of each core. Compared code by code with the schematic run at tt, the extracted core sits 7.7 coarse LSB lower at codes 0 to 8, the same shift at each code, so it acts as a fixed capacitance of about 38 fF a core (bit 0 is 4.98 fF a core on the bank bench).
- The fine unit. Each switch node picks up about 2 fF of wiring, 1.3 fF of it to the other switch node of the same unit (the B strap runs on Metal5 0.3 µm from A's bottom plate). With the switch open this capacitance keeps more of the MIM in the tank, so the unit moved 0.835 of its schematic step. The coarse bits are not drawn and kept their steps (9.97 MHz at the tt lock code against 9.99).

Fix: the drain MIM went from 19.64 to 18.98 µm (38 fF less a core), and the fine MIM pair from 1.875 to 1.99 µm, which gives a 1.34 fF step with the drawn switch nodes by the series model of the unit. Both were changed in the schematic and the drawing. DRC and LVS pass on the new drawing, and the tuning bench was run again at tt, ss and ff (doc/dco.md).

## Planted circuit faults that no run reached

Seen when the models configuration moved to the drawn dco_core: both circuit faults in tests/faults patched analog/dco_core.sp, while every bench of that configuration simulates the core that signoff extracts (capacitance only) from build/gds/dco_core.gds. The cells netlist that signoff hands the model bench holds the extracted subcircuit (cells.spice of the model run below), so neither patch changed a deck. The fault fine_bus_stuck (row bandwidth) would have left its row passing and failed the fault check. The coupling-wire patch belonged to no [[fault]] entry, and the start-up bench had not seen it on the schematic core either (-65.62 dB against -65.18 dB at tt, doc/startup.md).

Cause: a patch of a drawn cell's schematic reaches only its LVS, because the benches simulate the layout.

Fix: the circuit faults now patch analog/dco.sp, the parent that every bench includes from the tree.
- fine_bus_stuck ties fine code lines 8 to 31 to vss on the Xcore line. The model bench at tt on a patched copy (`BOMRELL_THREADS=2 signoff sim signoff/bomrell.toml model --corner tt --out build/faults/model_tt` inside the copy, after `make layout`) read a fine gain of 0.164 MHz a unit, bandwidth_mhz 0.793 and peaking 5.18 dB, in 42 CPU minutes. It was not run at ss or ff.
- coarse_bank_wrong_drain types d1n for d2n on the Xcoarse line, so core 2's coarse bank hangs across corner 2, whose two legs swing together in the wanted mode. It replaces the coupling-wire patch, which was deleted.

The start-up bench on a copy with coarse_bank_wrong_drain (`BOMRELL_THREADS=1 signoff sim signoff/bomrell.toml startup --corner C --out build/faults/startup_C`, extracted dco_core, other cells schematic) caught it at every corner:

| Figure | tt | ss | ff |
|---|---|---|---|
| other_mode_db (dB, at most -30) | -21.23 | -24.21 | -18.94 |
| mode 4 after the mode 2 kick (dB) | -21.45 | -24.43 | -19.41 |
| in-phase amplitude (V) | 0.72 | 0.70 | 0.83 |
| settle_ns | 2.67 | 3.70 | 2.41 |
| CPU (min) | 5.5 | 5.2 | 4.6 |

We tried three other slips in analog/dco.sp first, with kicked runs of the start-up bench's deck (`python3 benches/startup.py --kick K` from a patched tree, with the header and cells of a bench run) and one whole bench run.
- Core 0's gate pins exchanged on the Xcore line (t0p and t0n) read -6.47 dB after every kick in the whole bench at tt. At ss the in-phase swing after the mode 2 kick grew slowly (0.011 V at 2 ns, 0.30 V at 12 ns) and still moved by more than 2% in the read window, so the bench stopped with an error, which is no catch.
- Corner 1's gate coil ends exchanged (g1p and t0n) read -64.10 dB after the mode 3 kick at tt. Both legs of a corner swing together in the wanted mode, so it moves nothing there.
- Corner 1's drain coil on d3n in place of d0n read -4.0 dB after the mode 2 kick at ss, but that kick no longer favoured mode 2 (-5.3 dB), so the bench stopped with an error.

## Bias mirror's noise above the cores' thermal noise (review F5)

Seen in the model bench's phase noise by source (clean-clone CI run of commit 8d1fb9d, extracted core): the bias mirror through the supply source reads -119.1, -125.2 and -116.2 dBc/Hz at 1 MHz at tt, ss and ff, against -130.3, -129.1 and -130.7 for the pairs' thermal noise.

Cause: the 50 µA reference diode (XMN0) is multiplied 226 times into the 11.3 mA source. A .noise run of the bias block and the supply source alone (drain held at the tap's DC level) gives 1.20, 1.10 and 1.24 nA/√Hz at 1 MHz at tt, ss and ff, 1.16 nA of it from XMN0, 0.22 from each of XMN1 and XMP0 and 0.09 from the source. The pushing of the extracted core (1.30, 0.71 and 1.77 MHz/mA, read from the CI run's own pushing runs) turns that into the figures above.

Three designs were tried, each in scratch decks of the bias block and the supply source (or the DCO deck of benches/dco_sim.py with the schematic core) on commit df81770. None was kept.
- A filter at the source's gate: rhigh between the PMOS diode and the gate, the gate's own 10.6 pF (plus MIM) as the capacitor, and a settle switch across the resistor. The noise falls to 0.14 to 0.16 nA/√Hz with 200 kΩ and 21.6 pF of MIM, under the pairs at every corner. But the gate's tunnelling current (3.4 nA at tt, 6.8 nA at ff) and the switch's junction leakage (9.6 nA at ss, 125 °C) cross the resistor: with 4 MΩ the open-switch operating point puts the gate 14.7, 49.3 and 19.1 mV above the diode and the current 10 to 30% low. The supply tap's 145 mV fall at start-up couples onto the held gate through the source's Cgd (-0.6 to -1.7 mV, about 1% of the current, frozen for the filter's time constant), and the switch injects -1.5 to +3 mV when it opens, so no 16 ns DCO run reads a settled circuit. The review of the changed plan found the same (Design review, supply bias filter).
- A cascoded source, to keep the tap's step off the filtered gate: the source's drain has only 0.64 V to the tap at tt, and a cascode left the source at 0.12 to 0.25 V across it, in triode, with 7.9 to 10.6 mA against 11.3. The gate still moved 0.6 to 0.8 mV, through the cascode's gate node.
- A filter at the NMOS mirror's gate, whose small gates sit on the low-impedance diode node: 500 kΩ and 3.75 pF of MIM, a 64-unit PMOS diode (3.2 mA) and a 4 µm NMOS mirror give 0.195, 0.196 and 0.194 nA/√Hz at tt, ss and ff, which would put the bias mirror near -134.9, -140.2 and -132.3 dBc/Hz, 4.6, 11.1 and 1.6 dB under the pairs. The PMOS diode (0.146 nA) and the source (0.082 nA) are left unfiltered and set that floor. The review of this plan showed that the filter must settle in the sequencer's bias wait, not while rst_n is low, or an early reset release starts the band search on a DCO at a fraction of its current.

Fix: the fourth design, the NMOS-side filter with the review's repairs (doc/bias.md). bias_settle, a new registered output of the sequencer, holds the settle switch closed through reset and the bias wait. The switch is 3u and 6u, the resistor about 250 kΩ with 29 pF of MIM, the NMOS mirror 2 µm long (the 4 µm mirror's gates leaked 4.6% of the current away across 500 kΩ at ff and 125 °C), and the PMOS diode 96 units (4.8 mA), because the 1 µm source and diode that the review proposed did not lower the diode's noise in the scratch decks. The model bench at ff on the extracted core (`BOMRELL_THREADS=3 signoff sim signoff/bomrell.toml model --corner ff`, commit ab02af1) read the bias mirror at -133.43 dBc/Hz at 1 MHz against -130.76 for the pairs' thermal noise, and the total at -127.60 and -148.81 dBc/Hz at 1 and 10 MHz against -115.99 and -141.86 before.
