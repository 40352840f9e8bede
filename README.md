# Bomrell

Bomrell is a 4.0 GHz all-digital PLL with a duty-cycle corrector on the SG13G2
1.2 V kit. It is clock IP for the half-rate transmitter of an 8 Gb/s serial
link: a 125 MHz reference, a fixed divide ratio of 32, and a 4.0 GHz CMOS clock
at the serializer clock pin. Its oscillator is a square-geometry quad-core
class-F DCO in which adjacent cores share their drain coils, so four merged
coils of a quarter of the inductance replace four full coils.

```
ref_clk 125 MHz ─┬──────────────────────────────┐
                 v                              v
div_clk ──────> TDC ── tdc_q[7:0] ──> bomrell_ctrl (PI filter, sigma-delta,
  ^                                    thermometer decode, lock, presets)
  │                                     │ coarse[5:0]   │ fine[31:0]
  │                                     v               v
TSPC /8 <── TSPC /2 <── CML /2 <── core 0 ─┐
                                           DCO: four class-F cores, four shared drain coils
          dummy loads on cores 1, 3 ───────┤
                                   core 2 ─┴─> outbuf (CML to CMOS) ──> ser_clk 4 GHz
bias (current mirrors from iref) feeds the DCO supply source and the CML stages
```

## Results

Every figure below is from a schematic run (no block is drawn yet), made by
`signoff sim signoff/bomrell.toml BENCH --corner tt,ss,ff` on the committed
sources; the TDC's mismatch figure is from the full `signoff run` of CI
(`.ci/run` on a clean clone, which ended in SIGNOFF OPEN after 61 minutes). The model, the phase noise, the spur, the start-up mode, the phase
spread and the duty-cycle corrector are not built yet, so their rows are open
(see signoff/pending).

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| range_low (GHz) | <= 3.90 | 3.690 | 3.535 | 3.868 | tuning |
| range_high (GHz) | >= 4.10 | 4.303 | 4.134 | 4.500 | tuning |
| fine_step (MHz) | <= 0.8 | 0.694 | 0.761 | 0.586 | tuning |
| fine_span (coarse steps) | >= 2 | 2.144 | 2.296 | 2.122 | tuning |
| coarse_step (MHz) | 8 to 12 | 10.08 | 10.57 | 8.72 | tuning |
| stress (V) | <= 1.6 | 1.455 | 1.350 | 1.542 | tuning |
| tdc_step (ps) | <= 12 | 7.50 | 10.53 | 5.53 | tdc |
| tdc_step, mismatch (ps) | <= 12 | 17.5 (worst of 10 samples, 5 over, open) | | | tdc |
| divider_margin (wrong counts at 4.8 GHz) | 0 | 0 | 0 | 0 | divider |
| restart_edge (ps, project row) | <= 500 | 240 | 366 | 386 | restart |
| lock_typical, lock_corners (faults) | 0 | 0 | 0 | 0 | loop |
| power (mW, all analog blocks and the pin load) | <= 90 (stretch 60) | 22.03 | 19.34 | 24.78 | loop |

The loop bench fits a behavioural DCO and divider to transistor runs at the
corner, settles the loop with them around the transistor TDC and the logic in
d_cosim (from a 40 ps phase error, settled within 5 cycles of the loop's start at
every corner and held for the rest of 150 cycles), then runs ten reference
cycles with every analog block on transistors. Those start in lock (phase error
within 3.1 ps), take a 20 ps phase step, and pull the error back to 8.3 ps (tt)
and 11.5 ps (ss) within six cycles, with exactly 32 DCO cycles in every div_clk
period. doc/lock_transient.png shows the settling run at tt. The DCO draws 12.0 mA
at tt (tuning bench). The TDC's thresholds sit at -3 to +4
steps with threshold 3 within 0.33 ps of the lock point at every corner (tdc
bench), so codes -1 and +1 are each about one step wide and there is no zero level.


## Sign-off

The project's sign-off is `signoff`, a tool that this project needs and does
not contain. `signoff run signoff/bomrell.toml` runs every bench at the typical,
slow and fast corners and holds each figure to the specification's limits. Only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, the list of rows not yet met and parts
not yet built, each with its reason.

## Building and testing

| Command | What it does |
|---|---|
| `make` | the closed loop at the typical corner, standalone, writing doc/lock_transient.png |
| `make test` | unit tests, the logic's tests in Icarus, then `signoff run` on every configuration in signoff/ |
| `make plots` | the tuning and lock-transient plots, from the runs that `signoff sim` left in build/ |

`make test` is the test command, and CI runs it through `.ci/run`. The tools
it uses are ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys, Python 3
with NumPy, SciPy and Matplotlib, and the SG13G2 kit under `$PDK_ROOT`.

## Repository

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block |
| rtl/ | the loop logic in SystemVerilog |
| tb/ | logic unit benches and the d_cosim wrapper |
| benches/ | ngspice decks, the command benches and the measurement code |
| tests/ | unit tests of the measurement code, with tests/cases |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | design notes, design review, failure notes, plots |
