# Duty-cycle corrector

The corrector sits between the output buffer and the serializer clock pin. The buffer's out drives a trimmed inverter, whose pull-up and pull-down are each a base device plus six binary-weighted legs. A trim bit at 1 switches its leg into the pull-up and the matching leg out of the pull-down, so the stage's rising output edge comes earlier and its falling edge later. Two inverters follow, and the second drives the pin. The pin's high time therefore grows with the code. The switches of both legs of a bit take that bit's complement from a local inverter, so the logic drives one line a bit.

The detector reads the pin's average. The pin goes through two RC sections of rppd and cap_cmim (10 kohm and 73 fF, then 10 kohm and 38 fF with the comparator's gate) to one input of a comparator. The other input is half the supply from a divider of two equal rppd resistors, filtered by two sections with the same capacitors. Because the pin swings from rail to rail and its two edges have the same shape, its average over vdd is its duty at vdd/2, and 1% of duty is 12 mV. The comparator is an NMOS pair with large gates and a PMOS mirror load, with its tail mirrored from vbn. Two inverters after the mirror's output give duty_hi, which is high when the duty at the pin is above 50%.

```
          trim[5:0] ──> complements tb[5:0]
                            │
outbuf.out ──> trimmed inverter (t) ──> d1 ──> d2 ──┬──> ser_clk pin
               base + 6 legs a side                 │
                                                    └─ 10k ─┬─ 10k ─┬──> comparator + ──> two inverters ──> duty_hi
                                                          73 fF    38 fF        │
vdd ── 10.4k ─┬─ 10.4k ── vss                                                   │
              └─ 2.6k ─┬─ 2.6k ─┬────────────────────────────────────> comparator -
                     73 fF    38 fF                             tail from vbn
```

The logic searches the code from bit 5 down to bit 0. It sets a bit, waits, samples duty_hi through two flops, and clears the bit if duty_hi is 1. The search keeps the highest code whose duty reads below 50%, so the result sits up to one step below 50%.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| vbn | in | gate of the bias block's NMOS mirror unit (50 uA a 2/0.5 um unit) |
| in | in | the output buffer's out |
| trim0 to trim5 | in | dcc_trim[5:0] from the logic, offset binary, code 32 at the centre |
| out | out | serializer clock pin (ser_clk), an sg13g2_inv_8 input and 50 fF of wire |
| duty_hi | out | CMOS level, 1 when the duty at the pin is above 50% |

At the analog top (bomrell_analog) the ports dcc_trim0 to dcc_trim5 and duty_hi follow ser_clk, and the buffer's out is the internal net bufout.

## Sizes

All devices are sg13_lv with l = 0.13 um unless given.

| Part | Devices | Reason |
|---|---|---|
| trim complements | 0.3/0.6 um (N/P) | static levels |
| trimmed stage bases | 4 um N, 6 um P | set the step near code 32 and put code 32 near 50% at every corner |
| trim legs, bit b | 2^b units of 0.15 um N and 0.3 um P, each behind a switch twice as wide | the narrowest finger, and the leg rather than its switch sets the strength |
| driver d1 | 5/10 um | fanout 3 into the pin driver |
| pin driver d2 | 15/30 um | 20 ps edges into 70 fF of pin and wire, with alike rising and falling edges |
| pin filter | rppd 0.5 x 19 um (10 kohm) twice, cap_cmim 7 x 7 um and 5 x 5 um | two poles near 200 MHz, so the 4 GHz ripple at the comparator stays a few mV |
| reference divider | rppd 1 x 40 um (10.4 kohm) twice | wide and long, because its ratio sets the threshold |
| reference filter | rppd 0.5 x 5 um (2.6 kohm) twice, the same capacitors | recovers from the comparator's kick within one wait |
| comparator pair | 8/1 um a side | about 1.4 mV of threshold sigma a device |
| comparator tail | 4/0.5 um, two vbn units | 100 uA |
| mirror loads | 4/0.5 um | |
| first inverter | 0.5/1 um, l = 0.5 um | a small gate on the mirror's output, and little current while it sits near its trip point |
| output inverter | 0.5/1 um | drives the synchroniser's first flop |

Estimated wire loads of 1 to 5 fF are placed on the internal nets.

The detector's offset sigma is estimated at 2.2 mV (0.18% of duty) from the kit's mismatch coefficients (3.9 mV um for the NMOS and 2.2 mV um for the PMOS threshold). The pair gives 1.95 mV, and the loads' 2.2 mV gives about 1 mV at the input with their gm taken as half the pair's. The divider's rppd mismatch is not in this estimate, but it is in the bench's samples. The first inverter's trip point lies above the mirror's balance level, and the first stage's gain is only about 23 at ss, so the comparator also trips with the pin a few mV above the reference (about 3 mV in a rerun of sample 7 at ss). That offset is systematic and raises the trimmed duty a little, which partly offsets the search's rounding down.

The filtered pin carries 3.7 to 8.3 mV peak to peak of 4 GHz ripple (ss to ff, code 32, nominal devices), under 0.35% of duty either way. A large trim step also kicks both filtered nodes through the comparator's gates, by 30 to 40 mV at the reference after the step from code 32 to 0, and that decays with a time constant near 3 ns.

## Duty bench

The bench (benches/dcc.sp, signoff bench dcc) holds the bias block for vbn, the output buffer, the corrector, the pin load (sg13g2_inv_8 input and 50 fF of wire, 20 fF on the serializer's net) and duty_hi loaded by an inv_1 standing for the synchroniser's first flop. A differential 4 GHz sinusoid at the tap's DC level of 0.56 V drives the buffer through 109 ohm a side, the tap's source resistance measured at tt (DCO note, section Tap source). The amplitude is the tap swing at the lock code on the extracted core, 0.725, 0.697 and 0.755 V peak a side at tt, ss and ff (DCO note, section Extracted core, runs `signoff sim signoff/bomrell.toml tuning --corner C --out build/extract/tuning_C_final` on commit df4fbc6). The deck picks the amplitude from the corner's supply. A corner can set the parameter tapswing instead, because signoff places a corner's parameters after the deck's own. The crossing corners do this with the swing of their own tuning runs (section Crossings).

We drive a sinusoid rather than the DCO because the DCO's swing needs about 10 ns to build and settle, and the extracted core costs far more a step than the buffer and the corrector. Each of the 24 mismatch samples would then cost several times as much. The sinusoid lacks the tap's third harmonic. The buffer's first CML stage limits at this swing, so the harmonic should move the crossings little, but this was not checked against the DCO.

The trim pins are driven from the bench's levels through sg13g2_buf_1 cells. The search runs inside one transient. The deck stops the transient at the end of each wait, reads duty_hi, alters the levels of the next code and resumes, so each sample keeps its mismatch through the search. The wait is 12 ns, five time constants of the detector's filter (the sum of its RC products, about 2.3 ns with the comparator's gate taken as 40 fF). Code 32 is applied from the start, and the filters start at half the supply. After bit 0 the final code is held for one more wait. The duty is then read over the last 4 ns (16 cycles), and duty_hi at the end is printed as end_decision.

benches/duty.py reads the pin's waveform, finds the crossings of vdd/2 with linear interpolation and prints duty_pct, the mean high time over the mean period of the whole cycles in the window. It also prints untrimmed_pct, the duty at code 32 over the 4 ns before the first decision, and worst_cycle_pct, the cycle farthest from 50%. The deck prints trim_code, end_decision, dcc_power_mw (the corrector with the pin load), buffer_power_mw and tap_swing_v, the amplitude it used. tests/test_duty.py holds the reader's tests.

## Results

All figures are from the schematic. The row's figures come from `signoff sim -j 2 signoff/bomrell.toml dcc --corner C --out build/dcc/C3` on the corrector of commit 5a2570e, one corner at a time, eight mismatch samples each.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty_pct, eight samples (%) | 49.93 to 50.64 | 49.96 to 50.62 | 49.47 to 49.98 |
| untrimmed_pct at code 32 (%) | 48.79 to 51.79 | 47.59 to 54.09 | 48.91 to 51.03 |
| trim_code | 28 to 36 | 27 to 36 | 28 to 36 |
| end_decision high | 2 of 8 | 4 of 8 | 0 of 8 |
| dcc_power_mw | 1.75 to 1.77 | 1.44 to 1.45 | 2.04 to 2.07 |
| buffer_power_mw | 5.77 to 6.08 | 4.82 to 4.96 | 6.71 to 7.15 |

The row (48 to 52%) is met at every corner, with at least 1.36% of margin. After the deck began to print tap_swing_v, `signoff sim -j 1 signoff/bomrell.toml dcc --corner C --out build/dcc/check_C` at tt and ss on commit dd67044 gave the same figures as the table, and ff was not rerun. At tt the buffer and the corrector take 7.5 to 7.8 mW with the pin load. The corrector's 1.8 mW includes the pin drivers, which the buffer drove before.

The trim sweep comes from `BOMRELL_CORNER=C python3 benches/dcc_sweep.py -j 2` at each corner (nominal devices, schematic), with the run folders under build/dcc/sweep. It holds each code for 8 ns and reads the duty over the last 4 ns. A second run steps the code from 32 to 0 and follows the filtered difference at the comparator, averaged over one 4 GHz cycle.

| Code | tt (%) | ss (%) | ff (%) |
|---|---|---|---|
| 0 | 33.43 | 11.59 | 39.39 |
| 16 | 44.25 | 39.31 | 45.79 |
| 24 | 47.36 | 45.49 | 47.90 |
| 28 | 48.71 | 48.11 | 48.86 |
| 31 | 49.66 | 49.91 | 49.52 |
| 32 | 50.13 | 50.80 | 49.85 |
| 33 | 50.43 | 51.37 | 50.06 |
| 36 | 51.39 | 53.18 | 50.74 |
| 40 | 52.70 | 55.62 | 51.67 |
| 48 | 55.51 | 60.81 | 53.68 |
| 63 | 62.82 | 74.57 | 58.75 |
| step near code 32, codes 24 to 40 (%) | 0.33 | 0.63 | 0.24 |
| filter settled within 1.2 mV after 32 to 0 (ns) | 12.6 | 15.2 | 10.1 |
| duty_hi low after 32 to 0 (ns) | 1.7 | 1.7 | 1.4 |

The duty rises with the code at every corner, and the range from code 32 is at least -10.5% and +8.9% (ff). The search waits 12 ns a bit, and the logic's trial of eight ref_clk cycles reads duty_hi as it stood 40 ns after the pin moved, which leaves margin at every corner.

The eight samples of a corner took 11.2, 10.2 and 10.7 CPU minutes at tt, ss and ff (the user time of each `signoff sim` above), 1.27 to 1.40 CPU minutes a sample.

The loop bench was not run with the corrector. A 3 ns run of the whole-analog deck that the loop and spur benches share, built by the spur bench's deck function at tt with code 32 on the trim, the schematic core and the corrector of commit 5a5fa96 (plain ngspice), parsed and ran. Its operating point was found by source stepping. Its power was not read, because the DCO had not settled.

## Crossings

We ran the bench with its eight mismatch samples at the four crossings of the Crossings note with `python3 benches/crossings.py --run --only dcc --jobs 2` on commit dd67044. The script runs `signoff sim build/crossings/bomrell_crossings.toml dcc --corner CROSSING --samples 8 -j 1` for each crossing, two at a time, and writes the run folders to build/crossings/CROSSING/dcc. All cells are schematic.

The tap swing at a crossing is the dco_tap_v of that crossing's tuning run in the Crossings note (run folders build/crossings/CROSSING/tuning). Those runs simulated the schematic core with the 19.64 um drain MIM, before the core was drawn. At tt, ss and ff the extracted core swings 3 to 5% more than that schematic, so the swings below are probably a little low.

| Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| tap_swing_v (V) | 0.7076 | 0.6466 | 0.6392 | 0.7395 |
| duty_pct, eight samples (%) | 49.96 to 50.95 | 49.51 to 50.13 | 49.81 to 50.63 | 49.52 to 50.02 |
| untrimmed_pct at code 32 (%) | 45.05 to 50.95 | 48.78 to 51.90 | 44.78 to 55.24 | 48.96 to 51.05 |
| trim_code | 32 to 42 | 27 to 35 | 24 to 41 | 28 to 35 |
| end_decision high | 3 of 8 | 1 of 8 | 0 of 8 | 0 of 8 |
| dcc_power_mw | 1.47 to 1.48 | 1.66 to 1.68 | 1.45 to 1.47 | 2.03 to 2.05 |
| buffer_power_mw | 4.68 to 5.01 | 5.70 to 5.88 | 4.82 to 5.00 | 6.64 to 7.06 |

The row (48 to 52%) is met at every crossing. The worst sample is sample 2 at ss_cold at 50.95%, which leaves 1.05% of margin. The 32 samples took 16.3 CPU minutes (user time of the whole command), about 0.5 CPU minutes a sample. An earlier run of the same deck (commit c863ccd) gave the same figures to every digit printed.

At ss_cold, samples 2 and 7 end at code 32 with duty_hi high and a duty of 50.9%. Their first decision read duty_hi low at code 32, and every later bit was cleared. We reran sample 2 in plain ngspice from its run deck with the filtered nodes written out. The difference between fs2 and fr2, averaged over a 4 GHz cycle, was 7.1 mV at the first decision (12 ns) and still rising, and 8.6 mV at the end of the run, where duty_hi was high. Two effects add up here:

- the comparator needs about 8 mV at its input before duty_hi goes high in this sample (0.7% of duty at 1.14 V). This is the first inverter's systematic offset described under Sizes plus the sample's mismatch, and it is well above the 3 mV seen in sample 7 at ss.
- the pin filter approaches its final level with a time constant near 3.7 ns (read between 6 and 12 ns) at wcs passives and -40 C, so the first decision misses about 1.5 mV of that level.

The search then keeps code 32 where a lower code would have been closer to 50%, and the trimmed duty sits near the comparator's threshold instead of one step below 50%.

## Limits

- The tap is a sinusoid, not the running DCO, and its source resistance was measured at tt only.
- The trim step grows with the delay of the trimmed stage, so it is about 0.24% at ff and 0.63% at ss against an aim of 0.3 to 0.5%.
- The bench does not run the synchroniser or the logic. The logic's wait per bit must cover the detector's settling given above.
- The loop and spur benches hold the corrector at code 32 through the analog top, so the loop bench's power figure includes it from its next run.
- The tap swings at the crossings come from the schematic core's tuning runs, not from the extracted core.
- At ss_cold the detector's threshold sits near 0.7% of duty above 50%, about a third of the row's margin.
