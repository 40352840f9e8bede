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
lock 64 cycles later. The fine code reaches the bank through a first-order
sigma-delta modulator whose rounding is dithered by a seeded LFSR, so the
loop's gain does not depend on the fraction of the lock point's code. A slip of
div_clk against the reference, 224 saturated codes in a 256-cycle window, a
jump from one saturated code to the other, a long saturated run or a stopped
div_clk drops lock and starts a new search, and three failed searches set
cal_fail. doc/logic.md holds the registers and the arithmetic.

The oscillator core (dco_core: the four cross-coupled pairs, the coupling
wires, the fixed MIM and the fine bank) is drawn by layout/dco_core.py in the
square geometry, 276 by 276 um (doc/dco_core_layout.md). Every bench that
holds the DCO simulates its C-extracted netlist, and every other block is
simulated from its schematic.

## Results

Each figure names its run. "CI run" is the clean-clone `.ci/run` of commit
767040d, which was stopped 57 minutes into the rows (see ci_time in
signoff/pending): the drawn core's configuration had ended with SIGNOFF PASS,
and the loop and model benches had ended at every corner. The other figures
come from `signoff sim` runs of single benches on the same design, named in
the notes. Model figures come from the loop model fed by block figures that
the same bench measured at that corner.

| Row | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| range_low (GHz) | <= 3.90 | 3.686 | 3.536 | 3.858 | extracted core, tuning (doc/dco.md) |
| range_high (GHz) | >= 4.10 | 4.291 | 4.131 | 4.478 | extracted core, tuning |
| fine_step (MHz) | <= 0.8 | 0.659 | 0.739 | 0.581 | extracted core, tuning |
| fine_span (coarse steps) | >= 2 | 2.120 | 2.249 | 2.154 | extracted core, tuning |
| coarse_step (MHz) | 8 to 12 | 9.92 | 10.45 | 8.56 | extracted core, tuning |
| stress (V) | <= 1.6 | 1.413 | 1.325 | 1.500 | extracted core, tuning |
| startup_mode (dB) | <= -30 | -64.60 | -65.86 | -64.06 | extracted core, startup (doc/startup.md) |
| phase_spread (deg, 10 samples at tt) | <= 3 | 0.072 (worst) | | | extracted core, spread in signoff/dco_core.toml, CI run (doc/spread.md) |
| spur (dBc, 10 to 200 MHz) | <= -42 | -56.94 | -54.43 | -56.66 | extracted core, spur (doc/spur.md) |
| tdc_step (ps) | <= 12 | 7.5 | 9.5 | 5.5 | schematic, tdc, CI run (doc/tdc.md) |
| tdc_step, mismatch (ps) | <= 12, 10 samples | 9.5 (worst of 10) | | | schematic, tdc, CI run of 4cf785c with the earlier deck |
| divider_margin (wrong counts at 1.05 times the top frequency) | 0 | 0 | 0 | 0 | schematic core, divider, CI run of 4cf785c (doc/divider.md) |
| restart_edge (ps, project row) | <= 500 | 251 | 350 | 395 | schematic, restart, CI run of 4cf785c |
| jitter (ps rms, 10 kHz to 100 MHz) | <= 1.5 (stretch 1.3) | 0.64 | not measured | 0.55 | model, model, CI run (doc/model.md) |
| bandwidth (MHz) | 1 to 5 | 1.68 | not measured | 1.75 | model, model, CI run |
| peaking (dB) | <= 1.5 | 0.62 | not measured | 0.96 | model, model, CI run |
| lock_time (us) | <= 100 | 80.6 | not measured | 81.8 | model, model, CI run |
| model_agreement (%) | <= 20 | 19.5 | 22.7 | 14.5 | model against the loop's runs, loop, CI run (doc/loop.md) |
| lock_typical, lock_corners (faults) | 0 | 0 | 0 | 0 | extracted core and schematic, loop, CI run |
| power (mW, all analog blocks and the pin load) | <= 90 (stretch 60) | 24.14 | | | extracted core and schematic, loop, CI run |
| logic_bench (failures) | 0 | 0 | | | RTL with real-number models, logic (doc/logic_bench.md) |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL, logic |

- The model bench at ss stops, because the phase-noise run's frequency
  drifts -371 kHz over its kicks on the extracted core, just past the bench's
  bound (doc/failures/model.md, open rows pn_drift and the four model rows).
  The model's figures at ss on the typed schematic block figures of
  tests/cases read 1.82 to 2.06 MHz, 1.12 dB and 0.74 ps (doc/model.md).
- model_agreement misses at ss. The transistor DCO still drifts down by a few
  kHz a nanosecond during the ten cycles, which the model does not follow
  (doc/failures/loop.md, open row model_agreement).
- The jitter is the worst over 104 fractions of the lock point's fine code and
  three seeds. Its random part (0.34 ps at tt) is an estimate from the DCO's
  phase noise, which is itself estimated from simulated impulse sensitivities
  and device noise; its deterministic part (0.63 ps at tt) is the limit cycle of
  the noiseless run.
- The loop bench's settling run (behavioural DCO and divider fitted to the
  corner's transistor runs, the transistor TDC and the RTL in d_cosim) settled
  68, 85 and 85 comparisons after the loop enable. The ten reference cycles with
  every analog block on transistors took a 3 MHz frequency step and pulled it
  back with a correction of 0.79, 0.78 and 0.84 of its expected size.
- Loss of lock is flagged within 3.6 us of the first slip (doc/logic.md).

## Sign-off

The project's sign-off is `signoff`, a tool that this project needs and does
not contain. `signoff run signoff/bomrell.toml` runs every bench at the typical,
slow and fast corners and holds each figure to the specification's limits. Only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, the list of rows not yet met and parts
not yet built, each with its reason. signoff/dco_core.toml holds the drawn
oscillator core: DRC, LVS, its extraction, the phase spread on the extracted
core and the layout fault. It ended with SIGNOFF PASS in the CI run.

## Building and testing

| Command | What it does |
|---|---|
| `make` | the closed loop at the typical corner, standalone, printing each run's start and end and plotting to build/ |
| `make test` | unit tests, the logic's tests in Icarus, then `signoff run` on every configuration in signoff/ |
| `make plots` | the tuning and lock-transient plots for doc/, from the runs that `signoff sim` and `make` left in build/ |
| `make layout` | the drawing of dco_core, build/gds/dco_core.gds (never committed) |
| `make layout-png` | doc/dco_core_layout.png from that drawing |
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
| model/ | the loop model, the real-number models and the measurement code (edges, jitter, agreement, modes, phase spread, spur) |
| layout/ | the klayout.db script of dco_core and its plot |
| tb/ | logic unit benches, the logic bench, the reset test and the d_cosim wrapper |
| benches/ | ngspice decks and the command benches |
| tests/ | unit tests, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | design notes, design review, failure notes, plots |
