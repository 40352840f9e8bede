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
94afbfd, with an empty HOME on 8 cores: signoff/dco_core.toml ended with
SIGNOFF PASS, and every row of signoff/bomrell.toml that has a bench was met at
every corner it names (see Sign-off below for the verdict). Model figures come
from the loop model fed by block figures that the same bench measured at that
corner. "Extracted core" means the drawn dco_core's C-extracted netlist with
every other block from its schematic.

| Row | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| range_low (GHz) | <= 3.90 | 3.686 | 3.536 | 3.858 | extracted core, tuning, CI run (doc/dco.md) |
| range_high (GHz) | >= 4.10 | 4.291 | 4.131 | 4.478 | extracted core, tuning, CI run |
| fine_step (MHz) | <= 0.8 | 0.658 | 0.742 | 0.581 | extracted core, tuning, CI run |
| fine_span (coarse steps) | >= 2 | 2.121 | 2.126 | 2.155 | extracted core, tuning, CI run |
| coarse_step (MHz) | 8 to 12 | 9.91 | 11.15 | 8.55 | extracted core, tuning, CI run |
| stress (V) | <= 1.6 | 1.413 | 1.324 | 1.500 | extracted core, tuning, CI run |
| startup_mode (dB) | <= -30 | -63.20 | -63.99 | -63.32 | extracted core, startup, CI run (doc/startup.md) |
| phase_spread (deg, 10 samples at tt) | <= 3 | 0.093 (worst) | | | extracted core, spread, CI run, both configurations (doc/spread.md) |
| spur (dBc, 10 to 200 MHz) | <= -42 | -55.52 | -54.44 | -56.66 | extracted core, spur, CI run (doc/spur.md) |
| tdc_step (ps) | <= 12 | 7.5 | 9.5 | 5.5 | schematic, tdc, CI run (doc/tdc.md) |
| tdc_step, mismatch (ps) | <= 12, 10 samples | 9.5 (worst of 10) | | | schematic, tdc, CI run |
| divider_margin (wrong counts at 1.05 times the top frequency) | 0 | 0 | 0 | 0 | extracted core, divider, CI run (doc/divider.md) |
| restart_edge (ps, project row) | <= 500 | 251 | 350 | 395 | schematic, restart, CI run |
| jitter (ps rms, 10 kHz to 100 MHz) | <= 1.5 (stretch 1.3) | 0.64 | 0.73 | 0.55 | model, model, CI run (doc/model.md) |
| bandwidth (MHz) | 1 to 5 | 1.61 | 1.59 | 1.75 | model, model, CI run |
| peaking (dB) | <= 1.5 | 0.64 | 0.58 | 0.85 | model, model, CI run |
| lock_time (us) | <= 100 | 80.6 | 80.8 | 81.8 | model, model, CI run |
| model_agreement (%) | <= 20 | 3.7 | 8.1 | 17.7 | model against the loop's runs, loop, CI run (doc/loop.md) |
| lock_typical, lock_corners (faults) | 0 | 0 | 0 | 0 | extracted core, loop, CI run |
| power (mW, all analog blocks and the pin load) | <= 90 (stretch 60) | 24.14 | | | extracted core, loop, CI run |
| logic_bench (failures) | 0 | 0 | | | RTL with real-number models, logic, CI run (doc/logic_bench.md) |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL, logic, CI run |

- The coarse bank's open bits are now pulled to vt by an NMOS on the code pin
  as well as by their driver's PMOS. Before, their bias nodes followed vt's
  fall at start-up for 20 to 90 ns, the DCO's frequency crept down by about
  4 kHz a nanosecond, the model bench stopped at ss on its phase-noise drift
  check, and model_agreement read 22.7% at ss (doc/failures/dco.md,
  doc/failures/model.md, doc/failures/loop.md).
- The jitter is the worst over 104 fractions of the lock point's fine code and
  three seeds. Its random part is an estimate from the DCO's phase noise,
  which is itself estimated from simulated impulse sensitivities and device
  noise (open item pn_kick_size); its deterministic part is the limit cycle of
  the noiseless run.
- The loop bench's settling run (behavioural DCO and divider fitted to the
  corner's transistor runs, the transistor TDC and the RTL in d_cosim) settled
  68, 89 and 90 comparisons after the loop enable. The ten reference cycles with
  every analog block on transistors took a 3 MHz frequency step and pulled it
  back with a correction of 0.95, 0.91 and 0.91 of its expected size.
- Loss of lock is flagged within 0.91 us of the first slip (doc/logic.md).
- The CI run took 94.4 minutes, 74.7 of them for the rows of
  signoff/bomrell.toml and 17.6 for its faults (doc/cpu_budget.md, open item
  ci_time).

## Sign-off

The project's sign-off is `signoff`, a tool that this project needs and does
not contain. `signoff run signoff/bomrell.toml` runs every bench at the typical,
slow and fast corners and holds each figure to the specification's limits. Only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, the list of rows not yet met and parts
not yet built, each with its reason. signoff/dco_core.toml holds the drawn
oscillator core: DRC, LVS, its extraction, the phase spread on the extracted
core and the layout fault. It ended with SIGNOFF PASS in the CI run, and
signoff/bomrell.toml with SIGNOFF OPEN: what failed there is the corrector's
duty row, the flow's rows and the total-power goal that needs the flow's
figure, which are not built yet and stand in
signoff/pending. Its three planted faults were each caught.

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
