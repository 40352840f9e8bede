# Output buffer

The output buffer turns the core 2 tap of the DCO into a rail-to-rail 4 GHz clock at the serializer clock pin. Each tap pin is AC coupled through 30 fF into a gate held by 6.4 kohm of rppd, as the tap contract asks. Two CML stages with tails mirrored from vbn bring the 0.3 V tap up to at least 0.6 V a side. Each side is then AC coupled into an inverter that holds itself at its own threshold through a 21 kohm feedback resistor, so the crossings stay centred at every corner without trim. A weak back-to-back inverter pair joins the two sides at c. The common-mode ripple of the CML stages moves the duty of each side in opposite directions, and the pair cancels most of it. One gain stage and two drivers follow on the cp side, and the cn side drives an equal dummy.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| vbn | in | gate of the bias block's NMOS mirror unit (only gates hang on it) |
| inp, inn | in | core 2 tap, t2p and t2n |
| out | out | serializer clock pin (sg13g2_inv_8 input and 50 fF of wire) |

The duty-cycle corrector's trimmed delay stage is to be placed between en and dn. The gain stage before it sets the duty at tt (its 1.75:1 ratio), and every stage up to c keeps a 2:1 ratio so that its threshold matches the self-bias point.

## Sizes

| Stage | Devices | Current or load |
|---|---|---|
| tap coupling | cap_cmim 4.5 x 4.5 um, rppd 0.5 x 12 um to cm | cm is 2.7 kohm below vdd at one 50 uA unit, half the first load drop |
| first CML | pair 8 um / 0.13 um, tail 20 units, load 555 ohm | 1 mA |
| second CML | pair 24 um / 0.13 um, tail 40 units, load 425 ohm | 2 mA |
| coupling | cap_cmim 10 x 10 um, feedback rppd 0.5 x 40 um | 150 fF, 21 kohm |
| inverters a, c | 3/6 um, 4.5/9 um (N/P, l = 0.13 um) | fanout 1.5 |
| cross coupling | 1/2 um | a quarter of the stage that drives c |
| gain stage e | 6/10.5 um, with an equal dummy on cn | fanout 1.4 |
| drivers d, out | 7.5/15 um, 15/30 um | about 70 fF of pin and wire |

Estimated wire loads of 1 to 5 fF are placed on every internal net.

## Results

The buffer bench (benches/outbuf.sp) is driven by the running DCO. It holds the bias block, the DCO at coarse 36, fine 16 (the lock code at tt), the divider's first cell (mmd_cml23, dividing by 2) on core 0's tap and the buffer on core 2's tap, with the serializer clock pin (sg13g2_inv_8 and 50 fF) on out. The deck sets no temperature, so each corner runs at its own. Duty is measured at vdd/2 over eight cycles after 10 ns, five bias time constants after the DCO's swing has built up (doc/dco.md), and power is the buffer's own supply with the pin load. All figures are from the schematic.

| Run (`signoff sim -j 2 signoff/bomrell.toml divider restart outbuf --corner tt,ss,ff --out build/signoff-bias`) | tt | ss | ff |
|---|---|---|---|
| temperature (C) | 27 | 125 | -40 |
| DCO frequency (GHz) | 4.002 | 3.842 | 4.188 |
| duty_pct | 49.82 | 49.55 | 49.94 |
| rise_ps | 20.8 | 28.3 | 15.6 |
| fall_ps | 20.2 | 28.1 | 15.2 |
| power_mw | 5.98 | 4.89 | 7.11 |

The tap swings 0.70 V at tt and 0.67 to 0.72 V over the corners at the lock code, against the 0.3 to 0.5 V of the earlier sine drive, so the CML stages are well overdriven. The tt power of 6.0 mW leaves about 2 mW of the 8 mW for the corrector. The CML stages take about 3.6 mW of it.

The earlier results of this note came from a sine source of 0.3 or 0.5 V behind 100 ohm, in a deck that held .temp 27, so its ss and ff rows ran at 27 C. They are withdrawn. Those sweeps showed the weakest point at ss with a 0.3 V tap at 4.5 GHz (duty 48.0%), which the DCO's own swing does not reach.

## Limits

- The bench runs one code. At ss the DCO at coarse 36 runs at 3.84 GHz and at ff at 4.19 GHz, not at the lock frequency.
- Mismatch was not simulated. The duty spec of 50 ± 2% applies after trim and belongs to the corrector's bench.
- The crossings are in doc/crossings.md.
