# Bias

The bias block mirrors the 50 µA reference into the gate line of the DCO's supply source (vbp) and into vbn for the CML divider, the output buffer and the corrector. The supply source is 226 units of the PMOS diode's unit (8u/0.5u), so every noise current on the way from the reference diode reaches the DCO's 11.3 mA 226 times over. The reference diode's noise is therefore filtered at the NMOS mirror's gate, and the PMOS diode is made large enough that its own noise, which is not filtered, stays under the cores' thermal noise.

## Circuit

- The reference diode XMN0 (8u/2u) takes iref.
- An rppd resistor of about 250 kΩ and a 29 pF MIM to vss filter its gate voltage for the NMOS mirror XMN1 (96 units). XMN1's gates add about 18 pF, so the pole sits at 13 to 18 kHz over the corners, about a hundredth of the loop bandwidth.
- The PMOS diode XMP0 (96 units, 4.8 mA) carries XMN1's current and drives vbp. Its low impedance (the bias pole near 1 ns on the DCO deck) holds vbp against the supply tap's steps through the source's Cgd, and the filtered node sees those steps only through XMN1's small Cgd.
- A transmission gate across the resistor (3u NMOS, 6u PMOS) is closed while bias_settle is high, that is through reset and the bias wait. With it closed the filter's pole is at 0.76 to 1.37 MHz, a time constant of at most 0.21 µs, so the filter starts from the reference diode's voltage when the 2.05 µs bias wait ends, after any power-up or reset.
- vbn has a diode of its own (XMN2), fed by two PMOS units from vbp.

A filter on the supply source's own gate and a cascoded source were tried first and dropped (DCO design failures, bias mirror's noise): the source's gate leakage and the supply tap's start-up step moved its current by 1 to 30%.

## Figures

All figures in this table come from scratch decks of the bias block's schematic with the supply source's drain held at the tap's DC level (0.56 V at tt and ss, 0.534 V at ff), with analog/bias.sp of commit 60b4497; the decks were not kept. The noise is that of the source's drain current at 1 MHz.

| Figure | tt | ss | ff | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| source current, switch open (mA) | 11.45 | 11.08 | 11.99 | 11.02 | 11.41 |
| source current, switch closed (mA) | 11.50 | 11.10 | 12.08 | 11.03 | 11.59 |
| filtered node below the diode, switch open (mV) | 0.60 | 0.32 | 0.93 | 0.15 | 3.06 |
| filter pole, switch open (kHz) | 15.5 | 15.2 | 15.6 | 13.3 | 18.3 |
| filter pole, switch closed (MHz) | 1.05 | 0.76 | 1.37 | 0.82 | 0.98 |
| noise at 1 MHz, switch open (nA/√Hz) | 0.181 | 0.177 | 0.183 | 0.172 | 0.183 |
| the same before the filter (nA/√Hz) | 1.203 | 1.101 | 1.241 | | |

The open switch leaves the NMOS gates' leakage across the resistor, so the source runs 0.2 to 1.6% below its closed-switch current. That drop builds over the filter's time constant of about 10 µs after the bias wait, during the band search, and moves the DCO by at most about 0.4 MHz at ff. Every bench that starts after the bias wait ties the switch open, so its operating point carries the drop.

With the switch open the noise at 1 MHz comes from the PMOS diode (0.12 to 0.13 nA/√Hz), the source itself (0.08 to 0.09), the resistor (0.06 to 0.09) and the NMOS mirror (0.05 to 0.06). The reference diode's share falls from 1.16 to 0.01 nA/√Hz.

The block draws 4.95 mA from vdd besides the source, 5.9 mW at tt.

In the model bench's phase noise by source (clean-clone CI run of commit b3b1f07, extracted core) the bias mirror reads -136.6, -141.4 and -133.8 dBc/Hz at 1 MHz at tt, ss and ff, against -130.4, -129.2 and -131.0 for the pairs' thermal noise; before the filter it read -119.1, -125.2 and -116.2 (CI run of commit 8d1fb9d).
