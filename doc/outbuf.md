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

All figures come from benches/outbuf.sp on the schematic, run with plain ngspice in /tmp/outbuf. The tap amplitude (amp) and frequency (freq) were changed in the deck's .param line and the step kept at 50 a cycle. Duty is measured at vdd/2 over eight cycles after 8 ns, and power is the buffer's own supply with the pin load.

| Corner | amp (V) | freq (GHz) | duty_pct | rise_ps | fall_ps | power_mw |
|---|---|---|---|---|---|---|
| tt | 0.3 | 4.0 | 49.99 | 20.7 | 19.9 | 5.91 |
| tt | 0.5 | 4.0 | 49.87 | 20.6 | 20.1 | 5.97 |
| tt | 0.3 | 3.7 / 4.5 | 49.97 / 50.02 | 21.0 / 20.7 | 20.1 / 20.0 | 5.74 / 6.17 |
| ss | 0.3 | 4.0 | 49.50 | 28.4 | 28.1 | 4.91 |
| ss | 0.5 | 4.0 | 49.38 | 28.3 | 28.1 | 5.03 |
| ss | 0.3 | 3.7 / 4.5 | 49.69 / 48.01 | 28.4 / 28.8 | 28.2 / 28.3 | 4.82 / 4.97 |
| ss | 0.5 | 3.7 / 4.5 | 49.48 / 48.73 | 28.3 / 28.3 | 28.1 / 28.1 | 4.92 / 5.14 |
| ff | 0.3 | 4.0 | 50.14 | 15.7 | 15.3 | 6.73 |
| ff | 0.5 | 4.0 | 50.09 | 15.4 | 15.0 | 6.77 |
| ff | 0.3 | 3.7 / 4.5 | 50.13 / 50.10 | 15.5 / 15.5 | 15.1 / 15.2 | 6.51 / 7.07 |
| ff | 0.5 | 3.7 / 4.5 | 50.13 / 50.05 | 15.8 / 15.5 | 15.3 / 15.1 | 6.55 / 7.12 |

The tt power of 5.9 mW leaves about 2 mW of the 8 mW for the corrector. The CML stages take about 3.6 mW of it.

## Limits

- The weakest point is ss at 4.5 GHz with a 0.3 V tap. There the inverters up to c have a gain near one, the duty falls to 48.0% and the period read over eight cycles is off by 0.01%, so the edges are not yet fully regular.
- Mismatch was not simulated. The duty spec of 50 ± 2% applies after trim and belongs to the corrector's bench.
- The bench holds the tap at a fixed 0.6 V DC behind 100 ohm. The DCO's own tap impedance and its harmonics were not modelled.
