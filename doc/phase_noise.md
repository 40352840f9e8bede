# DCO phase noise

ngspice has no periodic steady-state or periodic noise analysis, and its devices are silent in a transient. Every phase-noise figure here is therefore an estimate, built from sensitivities simulated on the schematic DCO and from the device noise that .noise gives at the bias points of the cycle. It is not a simulated spectrum. benches/phase_noise.py makes the estimate at one corner, and its command line prints the figures and draws doc/phase_noise.png. The model bench starts the same runs at the corner's usual lock code (36, 52 and 17 at tt, ss and ff) beside its DCO fit, so that they do not wait for it. When the fit's search moves to another code, the runs are stopped and started again at that code.

We follow the impulse sensitivity function (ISF) method of the RF course text ("Enhancing Student Engagement in RF Integrated Circuit Course through Simulation Practices Using Cadence and EMX", Section 3.2), with the ISF read from kicked transients in place of a periodic analysis.

## Method

### Impulse sensitivity

Two transients of the whole DCO deck of benches/dco_sim.py (bias block, codes through 1 kΩ, the divider's first cell on tap 0 and outbuf on tap 2) run side by side at the corner's lock code with fine 16, with the trap method at 200 steps a cycle. Each holds half of the kicks below, and the kicks start at 16 ns in both. Each run checks the project's settling rule for DCO runs before them, that is the swing risen more than five bias time constants earlier (read from the run's own AC run of vbp) and settled to 2%. The start waits out the coarse bank's bias nodes after the start-up (DCO design failures, coarse bank nodes). The frequency of the 1.5 ns run-in before the first kick and that of the run's last 2 ns, which begin 3 ns after the last kick, must differ by no more than the project's drift bound (50 kHz in 3 ns) taken as a rate over the time between them, else the run fails. Both windows are free of kicks: between kicks the frequency wanders by up to 1 MHz while the swing relaxes, so the phase fit's own drift, which is also kept, is no measure of the circuit's.

- 12 kicks of 100 fC into drain node d0p, kick i at i/12 of a cycle past a whole number of cycles from the first, so that they sweep one cycle.
- 6 kicks of 100 fC into gate node g1n of core 1, away from the taps, kick j at 5/12 + j/6 of a cycle.

The first run takes the even kicks and the second the odd ones, five cycles and a sixth apart, with the gate kicks 5.5 cycles or more after a run's last drain kick. The two runs together hold the kick phases of a single run with every kick five cycles and a twelfth apart, which the bench used before. Each run is 31.5 ns long against 42.8 ns for the single run, because the 16 ns before the first kick are the same in both.

Each kick is a 10 ps trapezoid. The phase is read from the zero crossings of the drain port d0p - d0n. All edge times after the run-in are fitted in one least-squares solve for each run: a cubic in the edge index for the slow drift of the frequency, a constant for the falling edges, a constant for the odd cycles (the divider on the taps makes alternate cycles differ by a few femtoseconds) and one step for each kick. The edges from a quarter cycle before a kick to three cycles after it are left out. The quarter cycle covers the pulse, whose charge moves the drain voltage directly, and the three cycles let the amplitude settle. The ISF sample is the phase step over the kick's charge, in rad/C, at the phase of the kick from the last rising edge.

A Fourier series is fitted to the samples, to the 4th harmonic at the drain and the 2nd at the gate. The ISF of d0n is that of d0p half a cycle later, and the ISF of a differential current into the drain port is their difference.

### Supply pushing

Charge kicked into the tap vt leaves a phase that relaxes with the tap's charge over about 0.8 ns. At 1 pC the response is not linear: +1 pC and -1 pC both advanced the phase, by 1.9 and 5.4 mrad (tt). The supply source and the bias mirror only matter at low offsets, where their noise is slow against that relaxation, so their ISF is taken as the quasi-static pushing instead. Two 16 ns runs at 50 steps a cycle add 0.6 mA into vt and take it out, with a DC current source at vt as the stimulus. They are read over dco_sim's window after the same settling rule, and the mean ISF at vt is 2π times the slope of frequency against current. Both runs share the drift and the trap method's offset, which cancel in the difference.

### Device noise at the bias points

Each noisy device of the tank is copied into a .noise deck between ideal sources at its terminal voltages, and the current of one terminal's source, through a unit current-controlled voltage source, is the output. ngspice's summary of each device's contribution then gives its noise current density. The copies take their sizes from the analog files.

| Source | Copy | Bias points | Like devices |
|---|---|---|---|
| cross-coupled pair | XM0p, drain current | 16 instants of the last cycle before the kicks | 8 |
| fine switches | unit 0 (open) and unit 16 (closed) | 16 instants | 16 each |
| coarse switches | bit 0 to 5 of core 0 | 16 instants | 4 each |
| bank bias resistors | both rppd of each of the above | mean of the cycle | as their switch |
| coil loss | the six series resistors of coil_pi | mean of the cycle | 4 |
| supply source | XMS with a bias block of its own, drain at vt | 16 instants | 1 |
| bias mirror | the devices of that bias block, through vbp | 16 instants | 1 |
| other | drain and gate coupling wires, gate return, dummy tap loads | mean of the cycle | 4, 4, 1, 4 |

The .noise sweep runs from 10 kHz to 10^9.6 Hz at 10 points a decade. The last point stands for the white level near the carrier, and the excess over it at each offset is flicker.

### Phase noise

A noise current with ISF h (rad/C), white density S_w and excess density S_x gives

L(f) = [ mean(h·√S_x)² + mean(h²·S_w) ] / (2 (2πf)²),

with the means taken over the 16 instants of the cycle. The white part enters through the ISF's rms value and the slow excess through its mean, weighted by the instant's noise. This is how the pair's flicker is up-converted. The pair uses the drain ISF directly. The supply source and the bias mirror use the pushing. Every other source is referred to the drain port by the ratio of its terminal voltage's fundamental to the port's and uses the port's differential ISF. The gate kicks were meant to check that projection, but they do not yet (see Not modelled).

The charge swing of a drain node is taken as its fundamental over the reactance of the drain coil's Ld/4 (0.4 nH) at the run's frequency.

## Results

All figures are estimates from simulated sensitivities and device noise on the schematic. Each corner was run standalone with `BOMRELL_CORNER=CORNER python3 benches/phase_noise.py` on the committed sources (the tt run with `--plot`), at the tuning bench's lock code with fine 16, after the bias block of 32 diode units was committed. Those runs started the kicks at 20 ns. Standalone runs of `phase_noise.measure` with the kicks at 30 ns, as the bench now does, gave totals of -124.72, -126.26 and -126.79 dBc/Hz at 1 MHz at tt, ss and ff (schematic), within the rounding of the table, and doc/phase_noise.png was not redrawn.

| Source | tt, 1 MHz | tt, 10 MHz | ss, 1 MHz | ss, 10 MHz | ff, 1 MHz | ff, 10 MHz |
|---|---|---|---|---|---|---|
| pair, thermal | -129.8 | -149.8 | -129.2 | -149.2 | -130.5 | -150.5 |
| pair, flicker | -142.0 | -172.0 | -164.3 | -194.4 | -145.4 | -175.4 |
| coil loss | -133.4 | -153.4 | -132.1 | -152.1 | -134.6 | -154.6 |
| bank switches and bias resistors | -143.1 | -163.1 | -141.5 | -161.5 | -145.0 | -165.0 |
| supply source | -150.5 | -175.3 | -155.4 | -180.0 | -154.6 | -179.5 |
| bias mirror, through vbp | -127.6 | -154.0 | -133.4 | -159.5 | -131.2 | -157.7 |
| wires, gate return, dummy loads | -152.1 | -172.1 | -150.9 | -170.9 | -153.3 | -173.3 |
| total | -124.7 | -147.1 | -126.3 | -146.9 | -126.8 | -148.4 |

All figures are in dBc/Hz. The pair's flicker rests on a small part of the drain ISF, its mean weighted by the instants at which the pair conducts, and that weighted mean nearly cancels. Moving the whole ISF by the rms error of its fit, either way, raises the row to at most -140.2 dBc/Hz at 1 MHz at tt, -151.8 at ss and -141.1 at ff, which would still leave the totals within 0.3 dB. The row is good to an upper bound only.

| Figure | tt | ss | ff |
|---|---|---|---|
| coarse code, fine code | 36, 16 | 51, 16 | 16, 16 |
| frequency (GHz) | 4.0069 | 4.0004 | 4.0044 |
| drain port swing, peak (V) | 0.978 | 0.942 | 1.005 |
| supply source current (mA) | 11.30 | 10.77 | 11.96 |
| drain ISF, rms (rad/pC) | 0.092 | 0.092 | 0.091 |
| the same, times the node's charge swing | 0.18 | 0.17 | 0.18 |
| rms error of the drain ISF's fit (rad/pC) | 0.0019 | 0.0019 | 0.0041 |
| gate ISF rms, measured against projected (rad/pC), for information | 0.192 against 0.124 | 0.164 against 0.126 | 0.131 against 0.123 |
| pushing by a current into vt (MHz/mA) | 0.491 | 0.275 | 0.315 |
| rms residual of the phase fit (mrad) | 0.22 | 0.57 | 0.13 |
| drift over the kicks (kHz), bound 363 | -272 | +45 | -325 |
| kicked run, time points and seconds | 35088, 478 | 35088, 451 | 35088, 494 |
| pushing runs, seconds each | 59, 55 | 59, 58 | 57, 54 |

The drain ISF at tt, for charge into d0p, by the kick's phase from the port's rising zero crossing:

| Phase (cycle) | 0.060 | 0.141 | 0.154 | 0.235 | 0.328 | 0.419 | 0.509 | 0.599 | 0.689 | 0.781 | 0.873 | 0.967 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ISF (rad/pC) | +0.068 | +0.117 | +0.122 | +0.055 | -0.084 | -0.114 | -0.147 | -0.108 | -0.028 | +0.024 | +0.090 | +0.092 |

It is largest near the zero crossings and passes through zero near the peaks, as for an LC tank, with the asymmetry of the class-F waveform. Its mean is -0.003 rad/pC, 3% of its rms.

The kick of 100 fC is 5.0% to 5.3% of a drain node's charge swing, about 1.9 to 2.0 pC. The largest phase step it leaves is 14.7 mrad (tt). The normalized ISF of 0.18 rms is about a quarter of the 0.71 of a single LC tank's sine, as expected when a kick into one node is shared by four coupled cores.

In those standalone runs a corner took about 10 CPU minutes and 8 minutes of wall time, with the two pushing runs beside one kicked run (two ngspice processes at most), at the machine's load during these runs.

### Two kicked runs against one

The model bench's own runs on the extracted core compare the single kicked run with the two runs of alternate kicks. The CI run of commit 94afbfd had one kicked run, and its figures were read again here from that run's own kicked, pushing and noise files with the bench's reader, since the bench did not print them then. The other two columns are `BOMRELL_THREADS=3 signoff sim signoff/bomrell.toml model --corner tt`, on commit f4450a4 (one run, the same decks as the CI run) and on the same commit with KICK_RUNS set to 2 (the decks of commit e6705ad).

| Figure at tt | CI run, one kicked run | one kicked run | two kicked runs |
|---|---|---|---|
| total at 1 MHz (dBc/Hz) | -118.65 | -118.65 | -118.66 |
| total at 10 MHz (dBc/Hz) | -143.76 | -143.76 | -143.78 |
| drain ISF, rms (rad/pC) | 0.0873 | 0.0873 | 0.0864 |
| rms error of the drain ISF's fit (rad/pC) | 0.0024 | 0.0024 | 0.0021 |
| drift from the run-in to the end (kHz) | -25.9 | -25.9 | -30.0 (the larger of the two runs) |
| wall minutes of the kicked runs | 35.1, at nice 10 | 11.4 | 7.3 and 7.4 |

At ss (coarse 52) the CI run read -123.05 and -145.79 dBc/Hz at 1 and 10 MHz, a drain ISF of 0.0918 rad/pC rms with a fit error of 0.0050 and a drift of -80.5 kHz, and the two runs -122.96 and -145.72 dBc/Hz, 0.0925 rad/pC with 0.0043, and -70.9 kHz, in 6.3 and 6.5 minutes.

The single run on the current code gave the CI run's figures to the last digit. With two runs the ISF's rms moved by 1% at tt and 0.8% at ss, against fit errors of 2.7% and 5.5% of it, and the totals by 0.01 to 0.02 dB at tt and 0.07 to 0.09 dB at ss. At 1 MHz the total is set by the bias mirror through the pushing, which the split does not touch. Two runs cost about 1.5 times the CPU of one (31.5 ns each against 42.8 ns), because each repeats the 16 ns before the first kick.


![DCO phase noise by source at tt, an estimate from simulated sensitivities and device noise](phase_noise.png)

The standalone tt run above drew the first doc/phase_noise.png; it is now drawn from a CI run (next section).

### Extracted core, filtered bias

The model bench of the clean-clone CI runs of commits b3b1f07 and ec937d4 (the DCO is the same in both, and every figure below read the same in both) runs the same estimate on the extracted core, with the coarse bank's wire loads and the bias block's reference filter (doc/bias.md). doc/phase_noise.png is drawn from the tt run of ec937d4.

| Figure (dBc/Hz unless given) | tt | ss | ff |
|---|---|---|---|
| total at 1 MHz | -127.89 | -126.96 | -127.80 |
| total at 10 MHz | -148.46 | -147.25 | -148.97 |
| pair, thermal, at 1 MHz | -130.40 | -129.23 | -130.99 |
| bias mirror at 1 MHz | -136.60 | -141.42 | -133.80 |
| supply source current (mA) | 11.44 | 11.04 | 11.97 |
| figure of merit at 1 MHz (dB) | 188.6 | 188.0 | 188.1 |

The same CI run of commit 8d1fb9d, before the filter, read the bias mirror at -119.1, -125.2 and -116.2 dBc/Hz and the total at -118.7, -123.0 and -116.0 dBc/Hz at 1 MHz.

### Kick size

Both kicked runs were run again with 50 fC in place of 100 fC for every kick, with `phase_noise.measure(coarse=36)` called from a scratch script that set DRAIN_CHARGE and GATE_CHARGE, on the header and extracted netlist of a `signoff sim signoff/bomrell.toml model --corner tt` run of commit 7184475 (the merge of the TDC change); the same script at 100 fC ran beside it. Each took about 5.3 CPU minutes and 2.4 minutes of wall time.

| Figure at tt, coarse 36 (dBc/Hz unless given) | kicks of 100 fC | kicks of 50 fC |
|---|---|---|
| total at 1 MHz | -127.89 | -127.97 |
| total at 10 MHz | -148.46 | -148.54 |
| pair, thermal, at 1 MHz | -130.40 | -130.54 |
| pair, flicker, at 1 MHz | -152.90 | -169.11 |
| coil at 1 MHz | -134.21 | -134.17 |
| drain ISF, rms (rad/pC) | 0.0855 | 0.0857 |
| phase fit's residual (mrad rms) | 0.178 | 0.087 |

Halving the kick moves the total by 0.08 dB and the ISF's rms by 0.2%, so the white part and the total do not depend on the kick's size. The residual halves with the kick, so it is the response's own departure from a step (the swing's relaxation), not a floor of the fit. The pair's flicker moves by 16 dB, because it rests on the ISF's mean, a small difference of large samples; it sits 25 dB or more under the total in both runs.

## Against the plan

The plan's jitter budget (architecture plan, Budgets) counts the DCO at -115 dBc/Hz at 1 MHz, worth 0.07 ps rms at ss. The estimate is -124.7 dBc/Hz at tt, -126.3 dBc/Hz at ss and -126.8 dBc/Hz at ff, so that line holds with about 10 dB to spare, and the DCO adds well under 0.07 ps. The figure of merit is 185.5 dBc/Hz at tt and 187.4 dBc/Hz at ss, taken with the supply source's power (1.2 V at 11.30 mA, 1.14 V at 10.77 mA).

On the extracted core the pushing is larger, 1.30, 0.71 and 1.77 MHz/mA at tt, ss and ff (the CI run of commit 8d1fb9d), and before the bias block's reference was filtered its noise set the total at 1 MHz, up to 15 dB over the pairs (DCO design failures, bias mirror's noise). With the filter it sits 2.8 to 12.2 dB under them. The pushing of the bias noise is the figure to watch when vbp or the supply source is changed.

The drain coils' loss can be checked by hand. Q = 11 gives 110 Ω from a corner node to vt, and four such corners with the measured drain ISF give -131.9 dBc/Hz at 1 MHz at tt, against -133.4 dBc/Hz for all coil resistors by projection. The transformer's coupling moves the drain coil's current, which the projection takes from the simulated voltages.

## Not modelled

- The reference current is an ideal 50 µA source, so its own noise is not in the bias mirror's figure.
- The divider, buffer and dummy loads on the taps add their input resistors only. Their own devices, the code drivers and the switches' gate nodes are left out.
- The pair's gate current noise is not summed.
- The projection of the sources away from the drain nodes is not checked. With the gate kicks on t0p, on g1p and on g1n, one of the six gate readings came out three to five times the others at tt and ss (0.48 rad/pC against at most 0.13 at tt on g1n), for a reason not yet found, while at ff on g1n the measured and projected rms agree within 7%. The gate ISF's rms is therefore given for information only. Such a reading also bends the drift fit: two earlier runs at ff with kicks on g1p failed the drift check at -563 and -551 kHz, where the final run reads -325 kHz.
- Sources are taken as uncorrelated, and the sources other than the pair, the switches, the supply source and the mirror are taken as stationary.
- The projection uses the fundamental of each device's voltage, so noise near the third harmonic of the class-F tank is weighted like noise near the carrier.
- The supply's ISF is the quasi-static pushing, which holds well below the 0.8 ns relaxation of vt. At 100 MHz it is an approximation.
- The phase of a drain kick is read from three cycles after it. In an earlier run at tt with wider gaps, a drain kick's step reached 73% of its final value two cycles after the kick and 98% four cycles after it, so the readings may be a few percent short.
- Noise on vdd and on the code inputs is not included.
