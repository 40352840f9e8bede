# Closed loop

The loop is closed in ngspice at each corner by the `loop` command bench
(benches/loop.py). A closed loop with every block on transistors would take
far longer than 30 minutes a corner at the measured 20 ms a DCO step, so two
runs serve in its place, as the specification allows. Both take their cells
from signoff's netlist at the corner, and the logic runs as RTL in d_cosim.

## Fit

The bench first measures the DCO and the divider on transistors at the corner:

- the DCO at fine 16 on coarse codes 0 and 63, then on the code nearest
  4.0 GHz (at most four tries);
- the DCO at fine 8 and 24 on that code, for the gain of one fine unit;
- the divider chain (CML /2, TSPC /2, TSPC /8, loaded by the TDC) from a
  4.0 GHz drive, for its count and its delay.

The behavioural DCO is a phase integrator. Its node `lead` holds div_clk's lead
on an ideal 125 MHz clock in ps, and it integrates the fitted frequency of the
fine count that the logic drives. The behavioural divider turns that phase into
div_clk edges with 12 ps slopes, delayed by the fitted divider delay.

## Settling run

The behavioural DCO and divider drive the transistor TDC through kit inverters,
and the TDC drives the logic. The logic starts from the fitted coarse code and an
integrator preset on the fitted fine code, with div_clk 60 ps late. After 400
reference cycles the DCO's frequency steps by +0.5 MHz, and the run goes on for
400 more. Each segment must reach abs(code) <= 1 and hold it for its last 64
cycles at least. The bench prints the cycle at which each segment settled.

## Ten cycles on transistors

Every analog block is on transistors (bomrell_analog with the bias block, the
DCO, the divider chain, the TDC and the output buffer into the serializer pin
load), and the logic drives the codes through kit buffers. The logic starts from
the fitted coarse code and the integrator that the settling run ended with, so
the loop starts in lock. A probe run finds the first div_clk edge after the
divider restart, and the reference edges are then placed on it. From the fourth
comparison on, div_clk is made 20 ps late. The run checks:

- that every div_clk period holds exactly 32 DCO cycles;
- that every code has the sign of the measured phase error, wherever that error
  is larger than 6 ps;
- that the DCO's period shortens after the step, which is the correction of the
  right sign.

## Figures

| Figure | Meaning |
|---|---|
| loop.lock_faults | unsettled segments, wrong counts (here and in the divider fit), codes of the wrong sign, and a missing correction |
| loop.power_mw | the IP's own supply over the ten cycles, bias, DCO, dividers, TDC and output buffer into the pin load |
| loop.settle_first_cycles, loop.settle_second_cycles | cycles to settle from the phase error and after the frequency step (-1 if not settled) |
| loop.fit_* | the fitted coarse code, frequency at fine 16, fine gain and divider delay |

The loop was first closed with a behavioural TDC as well (eight comparators on
the behavioural phase error at -3 to +4 steps of 8 ps). With the same presets at
tt, the first segment settled in 107 cycles and the second in 104, with the
integrator moving by 0.73 fine units for the 0.5 MHz step. That run used
benches/loop.py's settle() with tdc="behavioural" and assumed fit values
(0.68 MHz a fine unit, 1.5 MHz low at fine 16), not a fit to transistors.
