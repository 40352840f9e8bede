# DCO design failures

## Common-mode oscillation near 24 GHz

Seen in the first transient of the whole DCO (dco_sim run at tt, schematic, coarse 30, fine 16): every drain node swung in phase from 0 to 1.6 V at 24.4 GHz, with every gate node in antiphase to the drains, and the tap signals t0p and t0n were equal.

Cause: the banks and the fixed tank capacitors are all differential, so in the common mode the drain and gate nodes carry only device and wire capacitance. Above the gate coils' own common-mode resonance the gate swings in antiphase to its drain, and each pair then has positive feedback in the common mode. A larger tap decoupling capacitor (4 x 34 pF) did not change it, so the supply tap was not part of the loop.

Fix: the four gate coils return to a shared node vg, which reaches vt through a 160 Ω rppd. The wanted mode puts no current into vg, because adjacent corners are in antiphase, while the common mode of the gate coils is damped. The next run started in the in-phase mode (taps 0 and 2 correlated at +0.9999) at 4.035 GHz.

## Gate-drain stress over 1.6 V at 16 mA

Seen in the dco_sim run at tt (schematic, coarse 30, fine 16, 16 mA): peak Vgd of 1.69 V on the pair devices, with the tap (gate) swing at 0.96 V peak.

Cause: the 1:1.7 gate coil raises the gate swing to about 1.2 times the drain swing, and both sit on the same DC level, so Vgd reaches the sum of the two amplitudes.

Fix: the supply source was cut to 280 units (14 mA). The tuning bench at tt then read 1.46 V. Phase noise pays about 1 dB for it.

## Coarse bank too light

Seen in the tuning bench at tt (schematic): the coarse LSB moved 5.6 MHz at the bottom of the band and about 6.4 MHz near 4.0 GHz, and code 0 with fine 0 ran at 3.818 GHz, against 8 to 12 MHz and a bottom near 3.70 GHz.

Cause: each bit's switch, its rppd bias resistors and the wire at the switch nodes leave about a third of the MIM in the tank when the switch is off. On top of this, a drain capacitor moves the class-F tank's fundamental less than a simple LC tank predicts.

Fix, not yet run: scale every coarse MIM and switch by about 1.5 and take the added capacitance out of the fixed drain MIM (XCD), so that code 30 stays near 4.0 GHz. Then rerun the tuning bench at all three corners.
