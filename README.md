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
div_clk ──────> TDC ── tdc_q[7:0] ──> bomrell_ctrl (sequencer, band search, PI filter,
  ^                                    sigma-delta, lock detect, registers)
  │                                     │ coarse[5:0]   │ fine[31:0]
  │                                     v               v
TSPC /8 <── TSPC /2 <── CML /2 <── core 0 ─┐
                                           DCO: four class-F cores, four shared drain coils
          dummy loads on cores 1, 3 ───────┤
                                   core 2 ─┴─> outbuf (CML to CMOS) ──> ser_clk 4 GHz
bias (current mirrors from iref) feeds the DCO supply source and the CML stages
```

After reset the logic waits for the bias, finds the coarse code by a binary
search that counts div_clk against the reference, restarts the divider next to
a reference edge, and closes the loop with the acquire gains. It switches to
the track gains once the codes have settled around the lock point and raises
lock 64 cycles later. A slip of div_clk against the reference, a long saturated
run or a stopped div_clk drops lock and starts a new search, and three failed
searches set cal_fail. doc/logic.md holds the registers and the arithmetic.

## Results

No block is drawn yet, so every transistor figure is from the schematic. The
model figures come from the loop model (model/loop_model.py) fed by block
figures that the same bench measures on the schematic at that corner. Each row
names its bench. Every figure is from the `signoff run` of a clean-clone
`.ci/run` on commit 4cf785c, which took 69.8 minutes of wall time and 497
minutes of CPU on 8 cores (doc/cpu_budget.md).
The spur, the start-up mode, the phase spread and the duty-cycle corrector are
not built yet, so their rows are open (see signoff/pending).

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| range_low (GHz) | <= 3.90 | 3.690 | 3.535 | 3.868 | schematic, tuning (doc/dco.md) |
| range_high (GHz) | >= 4.10 | 4.300 | 4.133 | 4.495 | schematic, tuning |
| fine_step (MHz) | <= 0.8 | 0.673 | 0.757 | 0.590 | schematic, tuning |
| fine_span (coarse steps) | >= 2 | 2.147 | 2.295 | 2.118 | schematic, tuning |
| coarse_step (MHz) | 8 to 12 | 9.99 | 10.53 | 8.69 | schematic, tuning |
| stress (V) | <= 1.6 | 1.403 | 1.301 | 1.494 | schematic, tuning |
| tdc_step (ps) | <= 12 | 7.38 | 9.50 | 5.50 | schematic, tdc (doc/tdc.md) |
| tdc_step, mismatch (ps) | <= 12, 10 samples | 9.5 (worst of 10) | | | schematic, tdc |
| divider_margin (wrong counts at 1.05 times the top frequency) | 0 | 0 | 0 | 0 | schematic, divider (doc/divider.md) |
| restart_edge (ps, project row) | <= 500 | 251 | 350 | 395 | schematic, restart |
| jitter (ps rms, 10 kHz to 100 MHz) | <= 1.5 (stretch 1.3) | 0.70 | 0.79 | 0.60 | model, model (doc/model.md) |
| bandwidth (MHz) | 1 to 5 | 1.78 | 3.26 | 1.73 | model, model |
| peaking (dB) | <= 1.5 | 0.65 | 0.40 | 0.61 | model, model |
| lock_time (us) | <= 100 | 80.6 | 80.8 | 82.1 | model, model |
| model_agreement (%) | <= 20 | 13.2 | 17.2 | 13.0 | model against schematic, loop (doc/loop.md) |
| lock_typical, lock_corners (faults) | 0 | 0 | 0 | 0 | schematic, loop |
| power (mW, all analog blocks and the pin load) | <= 90 (stretch 60) | 24.15 | | | schematic, loop |
| logic_bench (failures) | 0 | 0 | | | RTL with real-number models, logic (doc/logic_bench.md) |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL, logic |

The jitter is the worst over the fraction of the lock point's fine code and
three seeds. Its random part (0.34 ps at tt) is an estimate from the DCO's phase
noise, which is itself estimated from simulated impulse sensitivities and
device noise (doc/phase_noise.md: -124.7 dBc/Hz at 1 MHz at tt, schematic); its
deterministic part (0.67 ps at tt) is the limit cycle of the noiseless run. The
logic bench passes all 149 of its cases since the run boost of the track
integrator and the reverse handover thresholds (doc/logic.md); the handover
case keeps lock with bit weights off by 0.1 LSB and loses it at 0.15 LSB.

The loop bench fits a behavioural DCO and divider to transistor runs at the
corner and runs the settling run with them around the transistor TDC and the
RTL in d_cosim, from a phase error of about 40 ps with the DCO 1 MHz slow. It
settled 84 (tt), 42 (ss) and 87 (ff) comparisons after the loop enable and held
abs(code) <= 1 to the end of 200. The ten reference cycles with every analog
block on transistors started in lock, took a 20 ps phase step and pulled it
back with a correction of 0.88 (tt), 0.93 (ss) and 0.92 (ff) of its expected
size, with 32 DCO cycles in every div_clk period. The model follows the
settling run within 5.3%, 2.7% and 3.8%, and the ten cycles within 13.2%, 17.2%
and 13.0%. The divider's output buffer now gives div_clk the edge with which
the TDC's thresholds are measured (29 ps at tt), so the transistor TDC in the
loop gives the codes that the model takes from the TDC bench
(doc/failures/loop.md).

## Sign-off

The project's sign-off is `signoff`, a tool that this project needs and does
not contain. `signoff run signoff/bomrell.toml` runs every bench at the typical,
slow and fast corners and holds each figure to the specification's limits. Only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, the list of rows not yet met and parts
not yet built, each with its reason. signoff/dco_core.toml holds the drawn
oscillator core's own row, which stays open until the core is drawn.

## Building and testing

| Command | What it does |
|---|---|
| `make` | the closed loop at the typical corner, standalone, printing each run's start and end and plotting to build/ |
| `make test` | unit tests, the logic's tests in Icarus, then `signoff run` on every configuration in signoff/ |
| `make plots` | the tuning and lock-transient plots for doc/, from the runs that `signoff sim` and `make` left in build/ |
| `make crossings` | each block's shortest bench at the crossings of the corners, outside CI, written to doc/crossings.md |
| `make rnm-params` | the real-number models' parameters (model/rnm_params.svh) from the tuning, tdc, divider and restart runs |

`make test` is the test command, and CI runs it through `.ci/run`. The tools
it uses are ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys, Python 3
with NumPy, SciPy and Matplotlib, and the SG13G2 kit under `$PDK_ROOT`.

## Repository

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block |
| rtl/ | the loop logic in SystemVerilog |
| model/ | the loop model, the real-number models and the measurement code (edges, jitter, agreement) |
| tb/ | logic unit benches, the logic bench, the reset test and the d_cosim wrapper |
| benches/ | ngspice decks and the command benches |
| tests/ | unit tests, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | design notes, design review, failure notes, plots |
