# Duty-cycle corrector design failures

## Trim far too strong, pin stopped at the end codes
Seen in a standalone sweep deck at tt (schematic, the first trim stage with 0.6/1.2 um bases and the present unit legs, not kept): the duty moved about 1.1% a code around code 32, read 31.4% at code 16 and 67.4% at code 48, and the pin did not toggle at codes 0 and 63. With small bases the unit leg was a large share of each side's strength and the stage's own delay was long. We grew the bases to 3.5/7 um, which brought the step near code 32 to 0.36% at tt, and later to 4/6 um (below).

## Comparator too slow to resolve the last bits
Seen in a standalone run of the search deck at tt (schematic, a 50 uA tail, 4/1 um loads and a 16/1 um second stage, not kept): bit 1 was read as 0 with the filtered pin 1.9 mV above the reference, and duty_hi rose only about 17 ns after the difference changed sign. The second stage's gate and its Miller capacitance hung on the mirror's output, which had to slew back from a rail on a microampere or two. We doubled the tail to 100 uA and cut the loads and the second stage to 4/0.5 um, after which duty_hi followed a sign change of about 1 mV within 3 ns.

## Trimmed duty low at ss
Seen in `signoff sim -j 2 signoff/bomrell.toml dcc --corner ss --out build/dcc/ss1` (the design of commit 1d2ac2f, schematic, 3.5/7 um bases): the row was met, but the trimmed duty of the eight samples ranged from 48.76% to 49.85%, and every sample ended below 50%. The untrimmed duty at code 32 ranged from 50.6% to 57.0%, so the searches ended at codes 19 to 30, where the step at ss is up to 1.2%. The search keeps the highest code that reads below 50%, so the result sits up to one step low. We moved the bases to 4/6 um, which puts code 32 at 50.8% at ss, 50.1% at tt and 49.8% at ff on nominal devices (benches/dcc_sweep.py), near the middle of the trim where its steps are smallest.

## Reference kicked by a large trim step
Seen in `BOMRELL_CORNER=ss python3 benches/dcc_sweep.py` (schematic, 4/6 um bases, the reference filter a copy of the pin filter behind a 21 kohm divider): after the step from code 32 to 0 the reference node fell by about 60 mV and came back with a time constant near 5 ns, and the filtered difference, read then without averaging out the ripple, took 24 ns to stay within 1.2 mV. The comparator's input gates couple the reference to the swinging nodes inside the comparator, and the charge had to leave through about 30 kohm. We cut the divider to 10.4 kohm a side and the reference's filter resistors to 2.6 kohm. The same reading then gave 16.8 ns. The sweep now averages over one cycle, and with the present comparator it gives 15.2 ns at ss.

## Comparator slow near its decision
Seen in a rerun of sample 7 of `signoff sim -j 2 signoff/bomrell.toml dcc --corner ss --out build/dcc/ss2` with the comparator's nodes written out (commit 5a5fa96, schematic, a 4/0.5 um PMOS second stage on dr with a one-unit sink): the bench met the row at ss, but every sample ended below 50% (48.67% to 49.39%). In sample 7 bit 1 was read as 1 with the filtered pin 10.7 mV below the reference, because 12 ns after the step from code 28 the second stage's output had only come back to mid-rail. While that stage is in its linear region the Miller capacitance of its gate hangs on dr, which the first stage drives with about 10 uA. We replaced the second stage with a small long-channel inverter on dr. The same sample then read bit 1 correctly and ended on code 28, about 3 mV above the reference.
